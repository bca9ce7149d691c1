# ---------------------------------------------------------------------------
# test_moving_gain.py   Detector and pump gain with fb's phase moving
# ---------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import fits  # noqa: E402
import looptf  # noqa: E402
from spicerun import BenchError  # noqa: E402

SUPPLY = 1.8
PERIOD = 1 / fits.GAIN_REFERENCE
OMEGA = 2 * np.pi * fits.MOVING_HZ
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


def moving_rows(gain, rest, centre=15e-12, drift=0.0, noise=0.0):
    """Per-cycle ref edges, lags and charges of a pump with complex gain about rest; the lag
    moves MOVING_AMPLITUDE about centre."""
    stop = fits.MOVING_SETTLE + fits.GAIN_START + fits.MOVING_PERIODS / fits.MOVING_HZ
    times = fits.GAIN_START + REF_DELAY + PERIOD * np.arange(int(stop / PERIOD))
    times = times[(times - PERIOD / 4 >= fits.MOVING_SETTLE) & (times + 0.75 * PERIOD <= stop)]
    lags = centre + fits.MOVING_AMPLITUDE * np.sin(OMEGA * times)
    moving = np.real(gain * -1j * fits.MOVING_AMPLITUDE * np.exp(1j * OMEGA * times))
    charges = moving + gain.real * (centre - rest) + drift * (times - times.mean())
    charges = charges + noise * np.random.default_rng(7).standard_normal(times.size)
    return times, lags, charges


def moving_table(gain, rest, drop_fb=None):
    """The run's vectors for a pump whose charge each cycle follows the lag as moving_rows gives it."""
    stop = fits.MOVING_SETTLE + fits.GAIN_START + fits.MOVING_PERIODS / fits.MOVING_HZ
    time = np.arange(0.0, stop, 2e-12)
    edges = fits.GAIN_START + REF_DELAY + PERIOD * np.arange(int(stop / PERIOD))
    lags = 15e-12 + fits.MOVING_AMPLITUDE * np.sin(OMEGA * edges)
    fb = [edge + lag for index, (edge, lag) in enumerate(zip(edges, lags)) if index != drop_fb]
    current = np.zeros_like(time)
    for edge, lag in zip(edges, lags):
        # charge of the cycle as a 200 ps pulse 1 ns after the detector's edges
        inside = (time >= edge + 1e-9) & (time < edge + 1.2e-9)
        current[inside] = gain * (lag - rest) / 0.2e-9
    return {"time": time, "v(ref)": clock(time, edges), "v(fb)": clock(time, fb), "i(vpump)": current}


# ------------------------------------------------------------------ fit

def test_moving_fit_recovers_a_known_complex_gain_and_rest():
    gain = 140e-6 * np.exp(-1j * np.radians(20))
    found = fits.moving_fit(*moving_rows(gain, 12e-12, drift=2e-9, noise=0.01e-15))
    assert found["gain"] == pytest.approx(140e-6, rel=0.01)
    assert found["phase_deg"] == pytest.approx(-20, abs=0.5)
    assert found["rest"] == pytest.approx(12e-12, abs=0.1e-12)
    assert found["charge_error"] == pytest.approx(0.01e-15, rel=0.3)
    exact = fits.moving_fit(*moving_rows(gain, 12e-12, drift=2e-9))
    assert exact["gain"] == pytest.approx(140e-6, rel=1e-9)
    assert exact["rest"] == pytest.approx(12e-12, abs=1e-18)
    assert found["cycles"] >= 0.9 * fits.GAIN_REFERENCE / fits.MOVING_HZ


def test_moving_fit_refuses_few_cycles_or_an_implausible_gain():
    times, lags, charges = moving_rows(140e-6 + 0j, 12e-12)
    with pytest.raises(BenchError):
        fits.moving_fit(times[:20], lags[:20], charges[:20])
    for gain in (1e-6, 5e-3, -140e-6):
        with pytest.raises(BenchError):
            fits.moving_fit(*moving_rows(gain + 0j, 12e-12))


def test_moving_cycles_read_lag_and_charge_of_each_cycle():
    times, lags, charges = fits.moving_cycles(moving_table(200e-6, 17e-12), SUPPLY)
    assert times[0] - PERIOD / 4 >= fits.MOVING_SETTLE
    assert lags == pytest.approx(15e-12 + fits.MOVING_AMPLITUDE * np.sin(OMEGA * times), abs=0.2e-12)
    assert charges == pytest.approx(200e-6 * (lags - 17e-12), abs=0.05e-15)
    found = fits.moving_fit(times, lags, charges)
    assert found["gain"] == pytest.approx(200e-6, rel=0.01)
    assert found["rest"] == pytest.approx(17e-12, abs=0.1e-12)


def test_moving_cycles_refuse_a_cycle_without_its_fb_edge():
    with pytest.raises(BenchError):
        fits.moving_cycles(moving_table(200e-6, 17e-12, drop_fb=30), SUPPLY)


# ------------------------------------------------------------------ decks

def test_moving_deck_places_the_pump_on_the_fitted_vctrl_node():
    network = looptf.Network.from_branches(0.45e-12, [(3e3, 0.8e-12), (60e3, 0.5e-12)], np.logspace(5, 8, 61))
    network.without_pump = network
    deck = fits.moving_deck(SUPPLY, 0.47, (0.5e-9, 0.3e-9), network, 15e-12)
    assert "xcp vdd 0 up dn vdd vdd 0 icp_ref vcp cp" in deck and "vpump vcp vctrl 0" in deck
    assert "rlevel level vctrl 1g" in deck and "vlevel level 0 0.470000" in deck
    starts = next(line for line in deck.splitlines() if line.startswith(".ic"))
    for node in ("vctrl", "xlpf.rc", "xlpf.r1", "net1", "net2"):
        assert f"v({node})=0.470000" in starts
    stop = fits.MOVING_SETTLE + fits.GAIN_START + fits.MOVING_PERIODS / fits.MOVING_HZ
    assert f".tran {fits.MOVING_STEP} {stop:.6e} 0 {fits.MOVING_STEP}" in deck


def test_network_control_sets_and_reads_all_three_groups():
    control = fits.network_control([(4, 0.6)], SUPPLY)
    for source in ("vctl", "vctl2", "vctl3"):
        assert f"alter {source} dc = 0.600000" in control
    assert "i(vctl) i(vctl2) i(vctl3)" in control
    assert "vctl3 vctrl3 0" in fits.network_deck(SUPPLY)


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

def test_gain_at_interpolates_between_levels_in_any_order_and_holds_past_them():
    found = [{"level": 0.9, "gain": 300e-6}, {"level": 0.45, "gain": 200e-6}, {"level": 1.35, "gain": 260e-6}]
    assert fits.gain_at(found, 0.675) == pytest.approx(250e-6)
    assert fits.gain_at(found, 0.3) == pytest.approx(200e-6)
    assert fits.gain_at(found, 1.5) == pytest.approx(260e-6)
    with pytest.raises(BenchError):
        fits.gain_at([], 0.9)


def test_pump_scale_is_the_gain_over_the_mean_dc_current_at_code_2():
    pump = {"icp_up": [1e-4, 1.5e-4, 1.9e-4, 2.4e-4], "icp_dn": [1e-4, 1.5e-4, 2.1e-4, 2.6e-4]}
    assert fits.pump_scale(pump, 300e-6) == pytest.approx(1.5)
