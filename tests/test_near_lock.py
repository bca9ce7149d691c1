# ---------------------------------------------------------------------------
# test_near_lock.py   Detector and pump gain near rest, on known waveforms
# ---------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import fits  # noqa: E402
from spicerun import BenchError  # noqa: E402

SUPPLY = 1.8
PERIOD = 1 / fits.GAIN_REFERENCE
REF_DELAY = 0.6e-9
EDGE = 20e-12


# ------------------------------------------------------------------ helpers

def clock(time, edges):
    """A clock that rises at each edge, falls half a cycle later, with 20 ps ramps."""
    points_t, points_v = [0.0], [0.0]
    for edge in edges:
        points_t += [edge - EDGE / 2, edge + EDGE / 2, edge + PERIOD / 2 - EDGE / 2, edge + PERIOD / 2 + EDGE / 2]
        points_v += [0.0, SUPPLY, SUPPLY, 0.0]
    return np.interp(time, points_t, points_v)


def near_lock_table(levels, gain, rest, drop_fb=None):
    """The run's vectors for a pump that gives gain * (offset - rest) of charge a cycle."""
    plan = fits.gain_plan(levels)
    time = np.arange(0.0, fits.GAIN_START + (len(plan) + 0.2) * PERIOD, 2e-12)
    ref_edges, fb_edges, current = [], [], np.zeros_like(time)
    for cycle, (index, offset) in enumerate(plan):
        lag = fits.GAIN_OFFSETS[0] if offset is None else offset
        edge = fits.GAIN_START + cycle * PERIOD + REF_DELAY
        ref_edges.append(edge)
        if cycle != drop_fb:
            fb_edges.append(edge + lag)
        # charge of the cycle as a 200 ps pulse 1 ns after the detector's edges
        rest_here = rest[index] if isinstance(rest, (list, tuple)) else rest
        charge = gain * (lag - rest_here)
        inside = (time >= edge + 1e-9) & (time < edge + 1.2e-9)
        current[inside] = charge / 0.2e-9
    return {"time": time, "v(ref)": clock(time, ref_edges), "v(fb)": clock(time, fb_edges), "i(vhold)": current}


# ------------------------------------------------------------------ gain at rest

def test_near_lock_gain_reads_a_known_slope_and_rest():
    offsets = [k * 10e-12 for k in range(-2, 7)]
    charges = [250e-6 * (offset - 13e-12) for offset in offsets]
    rest, gain = fits.near_lock_gain(offsets, charges)
    assert rest == pytest.approx(13e-12, abs=1e-16)
    assert gain == pytest.approx(250e-6, rel=1e-9)


def test_near_lock_gain_takes_the_pair_that_straddles_rest_in_either_order():
    offsets = [-10e-12, 0.0, 10e-12, 20e-12, 30e-12]
    charges = [-3e-15, -1e-15, 2e-15, 4e-15, 5e-15]
    for order in (slice(None), slice(None, None, -1)):
        rest, gain = fits.near_lock_gain(offsets[order], charges[order])
        assert gain == pytest.approx(3e-15 / 10e-12)
        assert rest == pytest.approx(1e-15 / 3e-15 * 10e-12)


def test_near_lock_gain_refuses_a_wrong_sign_or_no_rest():
    offsets = [k * 10e-12 for k in range(5)]
    with pytest.raises(BenchError):
        fits.near_lock_gain(offsets, [-250e-6 * (offset - 15e-12) for offset in offsets])
    with pytest.raises(BenchError):
        fits.near_lock_gain(offsets, [1e-15] * 5)
    with pytest.raises(BenchError):
        fits.near_lock_gain([0.0, 0.0], [-1e-15, 1e-15])


def test_near_lock_gain_refuses_an_implausible_gain():
    offsets = [0.0, 10e-12]
    with pytest.raises(BenchError):
        fits.near_lock_gain(offsets, [-1e-17, 1e-17])
    with pytest.raises(BenchError):
        fits.near_lock_gain(offsets, [-1e-13, 1e-13])


# ------------------------------------------------------------------ the run's figures

def test_gain_figures_read_charge_and_offset_of_each_probe():
    found = fits.gain_figures(near_lock_table([0.9], 200e-6, 17e-12), SUPPLY, [0.9])
    assert len(found) == 1
    assert found[0]["gain"] == pytest.approx(200e-6, rel=0.01)
    assert found[0]["rest"] == pytest.approx(17e-12, abs=0.3e-12)
    assert found[0]["offsets"] == pytest.approx(list(fits.GAIN_OFFSETS), abs=0.2e-12)


def test_gain_figures_keep_each_level_apart():
    levels = [0.45, 0.9]
    table = near_lock_table(levels, 300e-6, [5e-12, 25e-12])
    first, second = fits.gain_figures(table, SUPPLY, levels)
    assert (first["level"], second["level"]) == (0.45, 0.9)
    assert first["rest"] == pytest.approx(5e-12, abs=0.3e-12)
    assert second["rest"] == pytest.approx(25e-12, abs=0.3e-12)


def test_gain_figures_refuse_a_missing_fb_edge_or_a_short_run():
    levels = [0.9]
    with pytest.raises(BenchError):
        fits.gain_figures(near_lock_table(levels, 200e-6, 17e-12, drop_fb=fits.GAIN_SETTLE + 2), SUPPLY, levels)
    table = near_lock_table(levels, 200e-6, 17e-12)
    short = table["time"] < table["time"][-1] - 2 * PERIOD
    with pytest.raises(BenchError):
        fits.gain_figures({name: values[short] for name, values in table.items()}, SUPPLY, levels)


def test_delay_pair_times_the_receiver_and_the_inverting_chain():
    time = np.arange(0.0, 3 * PERIOD, 2e-12)
    source = clock(time, [1e-9 + k * PERIOD for k in range(3)])
    ref = clock(time, [1e-9 + k * PERIOD + 0.4e-9 for k in range(3)])
    sine = SUPPLY / 2 * (1 - np.sin(2 * np.pi * time / PERIOD))
    fb = clock(time, [k * PERIOD + 0.7e-9 for k in range(3)])
    table = {"time": time, "v(refsrc)": source, "v(ref)": ref, "v(fbsine)": sine, "v(fb)": fb}
    ref_delay, fb_delay = fits.delay_pair(table, SUPPLY, PERIOD)
    assert ref_delay == pytest.approx(0.4e-9, abs=2e-12)
    assert fb_delay == pytest.approx(0.7e-9, abs=2e-12)
    with pytest.raises(BenchError):
        fits.delay_pair(dict(table, **{"v(fb)": np.zeros_like(time)}), SUPPLY, PERIOD)


# ------------------------------------------------------------------ use in the model

def test_gain_at_interpolates_between_levels_and_holds_past_them():
    found = [{"level": 0.45, "gain": 200e-6}, {"level": 0.9, "gain": 300e-6}, {"level": 1.35, "gain": 260e-6}]
    assert fits.gain_at(found, 0.675) == pytest.approx(250e-6)
    assert fits.gain_at(found, 0.3) == pytest.approx(200e-6)
    assert fits.gain_at(found, 1.5) == pytest.approx(260e-6)


def test_pump_scale_is_the_gain_over_the_mean_dc_current_at_code_2():
    pump = {"icp_up": [1e-4, 1.5e-4, 1.9e-4, 2.4e-4], "icp_dn": [1e-4, 1.5e-4, 2.1e-4, 2.6e-4]}
    assert fits.pump_scale(pump, 300e-6) == pytest.approx(1.5)


def test_held_pwl_switches_levels_in_one_picosecond():
    text = fits.held_pwl([(0.0, 0.5), (1e-9, 0.5), (2e-9, 0.7)])
    assert text == "pwl(0 0.5 2.000000000e-09 0.5 2.001000000e-09 0.7)"
