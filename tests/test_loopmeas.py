# ---------------------------------------------------------------------------
# test_loopmeas.py   Known-answer tests of the loop bench measurements
# ---------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import loopmeas as measure  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "loopmeas"


def square(frequency, stop, delay=0.0, step=1e-12, high=1.8):
    time = np.arange(0, stop, step)
    phase = (time - delay) * frequency
    return time, np.where(phase % 1 < 0.5, high, 0.0) * (time >= delay)


# ------------------------------------------------------------------ tables

def test_table_reads_named_columns():
    table = measure.read_table(CASES / "good.txt", ["time", "v(fb)"])
    assert table["v(fb)"].tolist() == [0.0, 0.9, 1.8]
    assert table["time"][-1] == pytest.approx(2e-12)


@pytest.mark.parametrize("name, words", [
    ("missing.txt", "no such table"),
    ("garbled.txt", "unreadable number"),
    ("short_row.txt", "do not match"),
    ("nan.txt", "nan or inf"),
    ("header_only.txt", "fewer than two rows"),
])
def test_table_refuses_bad_input(name, words):
    with pytest.raises(measure.MeasureError, match=words):
        measure.read_table(CASES / name, ["time", "v(fb)"])


def test_table_refuses_missing_column():
    with pytest.raises(measure.MeasureError, match="no column"):
        measure.read_table(CASES / "good.txt", ["time", "v(ref)"])


# ------------------------------------------------------------------ edges

def test_rising_and_falling_edges_differ():
    time, value = square(1e9, 3.2e-9, delay=0.1e-9)
    rising = measure.crossings(time, value, 0.9)
    falling = measure.crossings(time, value, 0.9, rising=False)
    assert rising[0] == pytest.approx(0.1e-9, abs=1e-12)
    assert falling[0] == pytest.approx(0.6e-9, abs=1e-12)


def test_crossing_is_interpolated():
    assert measure.crossings([0, 1], [0, 2], 0.5)[0] == pytest.approx(0.25)


def test_frequency_known_answer():
    time, value = square(4.9e9, 10e-9)
    edges = measure.crossings(time, value, 0.9)
    assert measure.frequency(edges) == pytest.approx(4.9e9, rel=2e-3)


def test_frequency_needs_enough_edges():
    with pytest.raises(measure.MeasureError, match="edges after"):
        measure.frequency([1e-9, 2e-9], least=8)


# ------------------------------------------------------------------ phase

def test_phase_error_sign_follows_fb_lag():
    reference = np.arange(10) * 6.4e-9
    assert np.allclose(measure.phase_errors(reference, reference + 50e-12), 50e-12)
    assert np.allclose(measure.phase_errors(reference, reference - 50e-12), -50e-12)


def test_settled_pp_takes_only_the_last_cycles():
    early_then_flat = [900e-12, -400e-12] + [10e-12] * 9 + [13e-12]
    assert measure.settled_pp(early_then_flat) == pytest.approx(3e-12)


@pytest.mark.parametrize("tail", [[1e-12, 7e-12] + [4e-12] * 8, [7e-12, 1e-12] + [4e-12] * 8])
def test_settled_pp_in_both_orders(tail):
    assert measure.settled_pp(tail) == pytest.approx(6e-12)


def test_settled_pp_needs_ten_cycles():
    with pytest.raises(measure.MeasureError):
        measure.settled_pp([0.0] * 9)


def test_reference_edges_move_from_the_step():
    edges = measure.reference_edges(1e-9, 6.4e-9, 6, step_at=20e-9, step=200e-12)
    assert np.allclose(np.diff(edges), [6.4e-9, 6.4e-9, 6.6e-9, 6.4e-9, 6.4e-9])
    assert np.allclose(measure.reference_edges(1e-9, 6.4e-9, 3), [1e-9, 7.4e-9, 13.8e-9])


def test_reference_edges_need_a_period():
    with pytest.raises(measure.MeasureError):
        measure.reference_edges(0.0, 0.0, 4)


def decaying_loop(before=12, after=40, step=200e-12, rest=30e-12, cycles=8):
    """ref and fb edges of a loop resting at rest that recovers exponentially from a ref step."""
    period = 6.4e-9
    reference = measure.reference_edges(0.0, period, before + after, step_at=(before - 0.5) * period, step=step)
    recovery = np.concatenate([np.zeros(before), step * np.exp(-np.arange(after) / cycles)])
    return reference, reference + rest - recovery, (before - 0.5) * period


def test_step_response_known_answer():
    reference, feedback, step_at = decaying_loop()
    time, response, rest, spread = measure.step_response(reference, feedback, step_at)
    assert rest == pytest.approx(30e-12)
    assert spread == pytest.approx(0.0, abs=1e-18)
    assert time[0] == 0 and time[1] == pytest.approx(6.4e-9)
    assert response[0] == pytest.approx(-200e-12)
    assert response[8] == pytest.approx(-200e-12 * np.exp(-1))


def test_step_response_takes_rest_from_the_last_cycles():
    reference, feedback, step_at = decaying_loop()
    feedback[0] += 500e-12
    feedback[11] += 3e-12
    _, _, rest, spread = measure.step_response(reference, feedback, step_at)
    assert rest == pytest.approx(30.3e-12)
    assert spread == pytest.approx(3e-12)


def test_step_response_needs_ten_cycles_before():
    reference, feedback, step_at = decaying_loop(before=9)
    with pytest.raises(measure.MeasureError, match="before the step"):
        measure.step_response(reference, feedback, step_at)


def test_response_difference_known_answer():
    time = np.linspace(0, 1e-6, 101)
    response = -200e-12 * np.exp(-time / 200e-9)
    peak, rms = measure.response_difference(time, response, time, response * 0.9, 200e-12, 1e-6)
    assert peak == pytest.approx(10.0)
    assert rms == pytest.approx(100 * 0.1 * np.sqrt(np.mean(np.exp(-2 * time / 200e-9))))
    assert measure.response_difference(time, response, time, response, -200e-12, 1e-6) == (0.0, 0.0)


def test_response_difference_interpolates_the_second():
    time = np.linspace(0, 1e-6, 101)
    other = np.linspace(0, 1e-6, 1001)
    peak, _ = measure.response_difference(time, -time * 1e-4, other, -other * 1e-4, 1e-10, 1e-6)
    assert peak == pytest.approx(0.0, abs=1e-9)


def test_response_difference_only_inside_the_window():
    time = np.linspace(0, 2e-6, 201)
    other = np.where(time > 1e-6, 50e-12, 0.0)
    peak, _ = measure.response_difference(time, np.zeros_like(time), time, other, 200e-12, 1e-6)
    assert peak == pytest.approx(0.0)


def test_response_difference_needs_the_whole_window():
    time = np.linspace(0, 0.5e-6, 51)
    with pytest.raises(measure.MeasureError, match="span"):
        measure.response_difference(time, time * 0, np.linspace(0, 1e-6, 11), np.zeros(11), 2e-10, 1e-6)


def test_response_difference_refuses_nan():
    time = np.linspace(0, 1e-6, 11)
    response = np.zeros(11)
    response[3] = np.nan
    with pytest.raises(measure.MeasureError, match="finite"):
        measure.response_difference(time, np.zeros(11), time, response, 2e-10, 1e-6)


def test_divide_ratio_counts_32():
    oscillator = np.arange(0, 400) * 0.2e-9
    feedback = np.arange(0, 12) * 6.4e-9
    assert measure.divide_ratio(oscillator, feedback) == pytest.approx(32)
    assert measure.divide_ratio(oscillator[::2], feedback) == pytest.approx(16)


def test_divide_ratio_needs_eleven_fb_edges():
    with pytest.raises(measure.MeasureError):
        measure.divide_ratio(np.arange(100) * 1e-9, np.arange(10) * 6.4e-9)


@pytest.mark.parametrize("lag, change, gain, sign", [
    (50e-12, 1e-3, 2e8, 1),
    (50e-12, -1e-3, 2e8, -1),
    (-50e-12, -1e-3, 2e8, 1),
    (-50e-12, 1e-3, 2e8, -1),
    (50e-12, -1e-3, -2e8, 1),
])
def test_correction_sign(lag, change, gain, sign):
    assert measure.correction_sign(lag, change, gain) == sign


def test_correction_sign_refuses_no_change():
    with pytest.raises(measure.MeasureError):
        measure.correction_sign(50e-12, 0.0, 2e8)


# ------------------------------------------------------------------ tuning

@pytest.mark.parametrize("order", [1, -1])
def test_crossing_of_curve(order):
    controls = np.array([0.35, 0.9, 1.45])[::order]
    frequencies = np.array([4.8e9, 4.9e9, 5.0e9])[::order]
    assert measure.crossing_of_curve(controls, frequencies, 4.95e9) == pytest.approx(1.175)


def test_crossing_of_falling_curve():
    assert measure.crossing_of_curve([0.0, 1.0], [5.0e9, 4.0e9], 4.75e9) == pytest.approx(0.25)


def test_crossing_outside_the_curve_fails():
    with pytest.raises(measure.MeasureError, match="outside"):
        measure.crossing_of_curve([0.35, 1.45], [4.8e9, 5.0e9], 5.1e9)


def test_crossing_of_non_monotonic_curve_fails():
    with pytest.raises(measure.MeasureError, match="monotonic"):
        measure.crossing_of_curve([0.3, 0.9, 1.5], [4.8e9, 5.0e9, 4.9e9], 4.85e9)


def band_frequencies(top=5.4e9, step=0.95e8):
    return {code: top - code * step for code in range(8)}


@pytest.mark.parametrize("target, expected", [(4.9e9, 5), (5.39e9, 0), (4.7e9, 7), (5.06e9, 4), (5.02e9, 4)])
def test_search_band_picks_the_nearest(target, expected):
    table = band_frequencies()
    code, seen = measure.search_band(table.__getitem__, target)
    assert code == expected
    assert all(seen[trial] == table[trial] for trial in seen)


def test_search_band_uses_three_steps_and_one_neighbour():
    calls = []
    measure.search_band(lambda code: calls.append(code) or band_frequencies()[code], 4.9e9)
    assert len(calls) <= 5 and len(set(calls)) == len(calls)


# ------------------------------------------------------------------ supply

def test_mean_power_known_answer():
    time = np.linspace(0, 10e-9, 1001)
    current = np.where(time < 5e-9, 10e-3, 20e-3)
    assert measure.mean_power(time, current, 1.8, 0, 10e-9) == pytest.approx(27e-3, rel=1e-2)
    assert measure.mean_power(time, current, 1.8, 6e-9, 10e-9) == pytest.approx(36e-3, rel=1e-6)


def test_mean_power_needs_samples():
    with pytest.raises(measure.MeasureError):
        measure.mean_power([0, 1e-9], [1e-3, 1e-3], 1.8, 2e-9, 3e-9)


# ------------------------------------------------------------------ rest

def test_drift_known_answer():
    errors = 30e-12 + 0.2e-12 * np.arange(14)
    assert measure.drift(errors) == pytest.approx(0.2e-12)
    assert measure.drift(errors[::-1]) == pytest.approx(-0.2e-12)


def test_drift_takes_only_the_last_cycles():
    errors = np.concatenate([np.linspace(500e-12, 0, 20), np.full(10, -18e-12)])
    assert measure.drift(errors) == pytest.approx(0.0, abs=1e-18)
    assert measure.drift(errors, 12) < -1e-12


def test_drift_ignores_a_constant_offset_and_halves_with_the_slope():
    ramp = 0.1e-12 * np.arange(10)
    assert measure.drift(ramp + 7e-12) == pytest.approx(measure.drift(ramp))
    assert measure.drift(ramp / 2) == pytest.approx(0.05e-12)


@pytest.mark.parametrize("errors", [[0.0] * 9, [0.0] * 9 + [np.nan]])
def test_drift_refuses_short_or_garbled_input(errors):
    with pytest.raises(measure.MeasureError):
        measure.drift(errors)


def test_rest_needs_both_windows_flat():
    flat = np.full(20, -15e-12)
    assert measure.at_rest(flat, 0.05e-12)
    turning = -15e-12 + 0.01e-12 * (np.arange(20) - 9.5) ** 2
    assert abs(measure.drift(turning)) > 0.05e-12
    foot = np.concatenate([np.linspace(-10e-12, -14.5e-12, 10), -15e-12 + 0.004e-12 * np.arange(10)])
    assert abs(measure.drift(foot)) < 0.05e-12
    assert not measure.at_rest(foot, 0.05e-12)


@pytest.mark.parametrize("sign", [1, -1])
def test_rest_limit_in_both_directions(sign):
    slow = sign * 0.04e-12 * np.arange(20)
    fast = sign * 0.06e-12 * np.arange(20)
    assert measure.at_rest(slow, 0.05e-12)
    assert not measure.at_rest(fast, 0.05e-12)


def test_rest_waits_for_enough_cycles():
    assert not measure.at_rest(np.zeros(19), 0.05e-12)
    with pytest.raises(measure.MeasureError):
        measure.at_rest(np.zeros(20), 0.0)


# ------------------------------------------------------------------ correction

def test_charge_per_offset_known_answer():
    assert measure.charge_per_offset(122e-15 * 5, 100e-12, 5) == pytest.approx(1.22e-3)
    assert measure.charge_per_offset(-80e-15, -100e-12, 5) == pytest.approx(0.16e-3)
    assert measure.charge_per_offset(-80e-15, 100e-12, 5) == pytest.approx(-0.16e-3)


@pytest.mark.parametrize("charge, offset, cycles", [(1e-15, 0.0, 5), (np.nan, 1e-12, 5), (1e-15, 1e-12, 0)])
def test_charge_per_offset_refuses_bad_input(charge, offset, cycles):
    with pytest.raises(measure.MeasureError):
        measure.charge_per_offset(charge, offset, cycles)


def test_network_charge_of_a_capacitor_and_a_branch():
    time = np.linspace(0, 200e-9, 20001)
    voltage = np.where(time > 10e-9, 1.01, 1.0)
    charge = measure.network_charge(time, voltage, 1e-12, [(10e3, 2e-12)])
    settled = np.interp([30e-9, 200e-9], time, charge)
    assert settled[0] == pytest.approx(10e-15 + 20e-15 * (1 - np.exp(-1)), rel=2e-3)
    assert settled[1] == pytest.approx(30e-15, rel=1e-3)


def test_network_charge_follows_the_sign_of_the_move():
    time = np.linspace(0, 100e-9, 1001)
    up = measure.network_charge(time, 1.0 + 1e-3 * time / time[-1], 0.0, [(1e3, 1e-12)])
    down = measure.network_charge(time, 1.0 - 1e-3 * time / time[-1], 0.0, [(1e3, 1e-12)])
    assert up[-1] > 0 and down[-1] == pytest.approx(-up[-1])
    assert up[-1] == pytest.approx(1e-15, rel=0.02)


@pytest.mark.parametrize("time, voltage, branches", [
    ([0, 1e-9, 1e-9], [1.0, 1.0, 1.0], []),
    ([0, 1e-9], [1.0, np.nan], []),
    ([0, 1e-9], [1.0, 1.1], [(0.0, 1e-12)]),
    ([0], [1.0], []),
])
def test_network_charge_refuses_bad_input(time, voltage, branches):
    with pytest.raises(measure.MeasureError):
        measure.network_charge(time, voltage, 1e-12, branches)


# ------------------------------------------------------------------ start

TT_LOOP = dict(pump=198e-6, kvco=203.4e6, ratio=32, fref=153.125e6, resistance=12.6e3, c1=110e-12)


def test_slow_free_start_matches_the_second_order_loop():
    # a negligible Vctrl load leaves the second-order loop, whose fast mode is known
    matrix = measure.loop_matrix(**TT_LOOP, direct=1e-16, branches=[(1.0, 1e-16)], tune_branch=0)
    a = TT_LOOP["kvco"] / (TT_LOOP["ratio"] * TT_LOOP["fref"])
    b = TT_LOOP["resistance"] * TT_LOOP["pump"] * TT_LOOP["fref"]
    c = TT_LOOP["pump"] * TT_LOOP["fref"] / TT_LOOP["c1"]
    fast = (-a * b - np.sqrt((a * b) ** 2 - 4 * a * c)) / 2
    expected = (-a * b - fast) / a * 540e-12
    assert expected == pytest.approx(-9.9e-3, rel=0.02)
    assert measure.slow_free_start(matrix, 540e-12) == pytest.approx(expected, rel=1e-3)


@pytest.mark.parametrize("lag", [540e-12, -300e-12])
def test_slow_free_start_leaves_no_tail(lag):
    from scipy.linalg import expm
    matrix = measure.loop_matrix(**TT_LOOP, direct=0.46e-12, branches=[(2.9e3, 0.64e-12), (146e3, 0.39e-12)],
                                 tune_branch=0)
    offset = measure.slow_free_start(matrix, lag)
    assert np.sign(offset) == -np.sign(lag)
    after = expm(matrix * 0.6e-6)
    locked = after @ np.array([lag, 0.0, 0.0, 0.0, 0.0])
    free = after @ np.array([lag, offset, offset, offset, offset])
    assert abs(locked[0]) > 0.02 * abs(lag)
    assert abs(free[0]) < 1e-4 * abs(lag)


@pytest.mark.parametrize("change", [dict(resistance=-1.0), dict(pump=0.0), dict(kvco=0.0)])
def test_loop_matrix_refuses_a_broken_loop(change):
    values = dict(TT_LOOP, direct=1e-12, branches=[(2e3, 1e-12)], tune_branch=0)
    values.update(change)
    with pytest.raises(measure.MeasureError):
        measure.loop_matrix(**values)


def test_slow_free_start_refuses_an_unstable_loop():
    matrix = measure.loop_matrix(**dict(TT_LOOP, kvco=-203.4e6), direct=1e-12, branches=[(2e3, 1e-12)],
                                 tune_branch=0)
    with pytest.raises(measure.MeasureError):
        measure.slow_free_start(matrix, 540e-12)
