# ---------------------------------------------------------------------------
# test_fits.py   Block-fit arithmetic on known waveforms and networks
# ---------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import fits  # noqa: E402
import loopmeas as measure  # noqa: E402
import looptf  # noqa: E402
import modelparams  # noqa: E402
from spicerun import BenchError  # noqa: E402


# ------------------------------------------------------------------ helpers

def lc_frequency(capacitance, inductance=1e-9):
    return 1 / (2 * np.pi * np.sqrt(inductance * capacitance))


def test_trap_correction_undoes_the_method_phase_error():
    step, true = 4e-12, 4.9e9
    simulated = math.atan(math.pi * true * step) / (math.pi * step)
    assert simulated < true * (1 - 0.001)
    assert fits.corrected(simulated, step) == pytest.approx(true, rel=1e-12)


def test_read_complex_pairs_real_and_imaginary(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text(" frequency v(a) v(a) i(v1) i(v1)\n"
                    " 1e3 1.0 -0.5 2e-6 3e-6\n"
                    " 1e4 0.5 -0.25 4e-6 5e-6\n")
    table = fits.read_complex(path, ["v(a)", "i(v1)"])
    assert np.allclose(table["frequency"], [1e3, 1e4])
    assert np.allclose(table["v(a)"], [1 - 0.5j, 0.5 - 0.25j])
    assert np.allclose(table["i(v1)"], [2e-6 + 3e-6j, 4e-6 + 5e-6j])
    with pytest.raises(BenchError):
        fits.read_complex(path, ["v(b)"])


def test_edge_delay_takes_the_latest_input_edge():
    inputs = np.arange(10) * 1e-9
    outputs = inputs[2:] + 0.3e-9
    assert fits.edge_delay(inputs, outputs, 0.5e-9) == pytest.approx(0.3e-9)
    with pytest.raises(BenchError):
        fits.edge_delay(inputs, outputs, 0.2e-9)


def test_pwl_steps_take_one_nanosecond():
    text = fits.pwl([(0.0, "0"), (1e-6, "{vdd}"), (2e-6, "{vdd}"), (3e-6, "0")])
    assert text == "pwl(0 0 1.000000e-06 0 1.001000e-06 {vdd} 3.000000e-06 {vdd} 3.001000e-06 0)"


# ------------------------------------------------------------------ DILFD locking range

def dilfd_edges(centre, offset, holds, stop=fits.HOLD_STOP):
    """Rising edges of a divider that follows half the stepped input if it holds, else free-runs."""
    rate = centre * offset / fits.HOLD_RAMP
    start, end = fits.HOLD_START, fits.HOLD_START + fits.HOLD_RAMP
    times, phase, time, step = [], 0.0, 0.0, 1e-12
    while time < stop:
        ramp = rate * (min(max(time - start, 0), fits.HOLD_RAMP))
        frequency = 0.5 * (centre + ramp) if holds or time < start else 0.5 * centre
        before = phase
        phase += frequency * step
        if math.floor(phase) > math.floor(before):
            times.append(time + step * (math.floor(phase) - before) / (phase - before))
        time += step
    return np.array(times)


def test_held_lock_accepts_a_divider_that_follows_the_step():
    assert fits.held_lock(dilfd_edges(4.9e9, 0.05, True), 4.9e9, 0.05)
    assert fits.held_lock(dilfd_edges(4.9e9, -0.03, True), 4.9e9, -0.03)


def test_held_lock_refuses_a_divider_that_slips():
    assert not fits.held_lock(dilfd_edges(4.9e9, 0.05, False), 4.9e9, 0.05)


def test_held_lock_refuses_a_divider_not_locked_at_the_centre():
    edges = np.cumsum(np.full(80, 1 / (0.5 * 4.9e9 * 1.05)))
    with pytest.raises(BenchError):
        fits.held_lock(edges, 4.9e9, 0.03)


def test_step_phase_is_continuous_and_reaches_the_offset():
    centre, offset = 4.9e9, 0.05
    expression = fits.step_phase(centre, offset).replace("time", "t")

    def u(x):
        return np.where(x > 0, 1.0, 0.0)

    t = np.array([fits.HOLD_START + fits.HOLD_RAMP + 1e-9, fits.HOLD_START + fits.HOLD_RAMP + 2e-9])
    phase = eval(expression, {"t": t, "u": u})
    assert (phase[1] - phase[0]) / 1e-9 == pytest.approx(centre * (1 + offset), rel=1e-9)


# ------------------------------------------------------------------ pump

def pump_table(supply, up_a, down_a, low_edge, high_edge):
    """Pump output current over the plan: trim-code currents at vdd/2 and linear compliance."""
    segments, ramps, stop = fits.pump_plan(supply)
    t = np.arange(0, stop, 1e-9)
    current, control = np.zeros_like(t), np.full_like(t, supply / 2)
    for state, code, start, end in segments:
        inside = (t >= start) & (t < end)
        sign = {"off": 0, "up": 1, "dn": -1}[state]
        current[inside] = sign * (up_a if sign > 0 else down_a) * (code + 2) / 4 + 1e-9
    for state, start, end in ramps:
        inside = (t >= start) & (t < end)
        volts = supply * (t[inside] - start) / (end - start)
        control[inside] = volts
        share = np.clip(np.minimum(volts / low_edge, (supply - volts) / (supply - high_edge)) * 0.95, 0, 1)
        sign = {"off": 0, "up": 1, "dn": -1}[state]
        current[inside] = sign * (up_a if sign > 0 else down_a) * share + 1e-9
    return {"time": t, "v(vctrl)": control, "i(vout)": current}


def test_pump_figures_give_code_currents_and_compliance():
    supply = 1.8
    found = fits.pump_figures(pump_table(supply, 200e-6, 190e-6, 0.2, 1.55), supply)
    assert np.allclose(found["icp_up"], [100e-6, 150e-6, 200e-6, 250e-6], rtol=1e-6)
    assert np.allclose(found["icp_dn"], [95e-6, 142.5e-6, 190e-6, 237.5e-6], rtol=1e-6)
    # 0.95 share reaches 90% at 0.947 of the edge distance
    assert found["low"] == pytest.approx(0.2 * 0.9 / 0.95, abs=0.006)
    assert found["high"] == pytest.approx(supply - 0.25 * 0.9 / 0.95, abs=0.006)


def test_pump_figures_refuse_a_pump_of_the_wrong_sign():
    supply = 1.8
    table = pump_table(supply, -200e-6, 190e-6, 0.2, 1.55)
    with pytest.raises(BenchError):
        fits.pump_figures(table, supply)


# ------------------------------------------------------------------ duty

def test_duty_figures_read_duty_and_detector_gain():
    t = np.arange(0, fits.DUTY_STOP, 0.5e-12)
    period = 1 / 4.9e9
    table = {"time": t}
    for code, duty in zip(fits.DUTY_CODES, (44.0, 50.0, 56.0)):
        phase = (t / period) % 1
        # a trapezoid of 0.3 V a side with 10 ps edges
        level = np.interp(phase * period, [0, 10e-12, duty / 100 * period, duty / 100 * period + 10e-12, period],
                          [-0.3, 0.3, 0.3, -0.3, -0.3])
        table[f"v(op{code})"] = 1.5 + level / 2
        table[f"v(on{code})"] = 1.5 - level / 2
    found = fits.duty_figures(table)
    assert found["measured"][0] == pytest.approx(44.0, abs=0.1)
    assert found["measured"][63] == pytest.approx(56.0, abs=0.1)
    assert len(found["duty_pct"]) == modelparams.DAC_CODES
    assert found["det_v_per_pct"] == pytest.approx(0.006, rel=0.02)
    assert found["det_common"] == pytest.approx(1.5, abs=1e-6)


# ------------------------------------------------------------------ passives and network

def test_fit_filter_recovers_r_c1_and_shunt():
    f = np.logspace(5, 8, 61)
    s = 2j * np.pi * f
    admittance = s * 25e-15 + 1 / (11e3 + 1 / (s * 92e-12))
    r, c1, c0, worst = fits.fit_filter(f, admittance)
    assert r == pytest.approx(11e3, rel=1e-4)
    assert c1 == pytest.approx(92e-12, rel=1e-4)
    assert c0 == pytest.approx(25e-15, rel=1e-2)
    assert worst < 1e-4


def test_fit_network_reproduces_a_feed_and_a_slow_relaxation():
    f = np.logspace(5, 8, 61)
    s = 2j * np.pi * f
    feed_r, feed_c = 1.9e3, 1.1e-12
    admittance = s * 0.26e-12 + s * feed_c / (1 + s * feed_r * feed_c) + s * 0.7e-12 / (1 + s * 50e-9)
    transfer = 1 / (1 + s * feed_r * feed_c)
    direct, branches, vco, dilfd, worst = fits.fit_network(looptf.Network(f, admittance, transfer, transfer))
    assert worst < 0.01
    assert (vco, dilfd) == (0, 0)
    assert branches[0][0] * branches[0][1] == pytest.approx(feed_r * feed_c, rel=0.02)
    assert direct + sum(c for _, c in branches) == pytest.approx(0.26e-12 + 1.1e-12 + 0.7e-12, rel=0.02)


def test_fit_network_gives_the_dilfd_its_own_branch_when_its_feed_differs():
    f = np.logspace(5, 8, 61)
    s = 2j * np.pi * f
    admittance = s * 0.2e-12 + s * 1e-12 / (1 + s * 2e-9) + s * 0.3e-12 / (1 + s * 6e-9)
    _, branches, vco, dilfd, worst = fits.fit_network(
        looptf.Network(f, admittance, 1 / (1 + s * 2e-9), 1 / (1 + s * 6e-9)))
    assert (vco, dilfd) == (0, 1)
    assert branches[1][0] * branches[1][1] == pytest.approx(6e-9, rel=0.02)
    assert worst < 0.01


# ------------------------------------------------------------------ tuning tables

def lc_rows(volts, bank=0.05e-12, fixed=0.6e-12):
    """Eight bands of a tank whose bank adds capacitance and whose varactor falls with V."""
    varactor = 0.5e-12 - 0.15e-12 * np.tanh((volts - 0.8) / 0.7)
    return np.array([lc_frequency(fixed + code * bank + varactor) for code in range(8)])


def test_shifted_rows_are_exact_for_added_capacitance():
    volts = fits.grid(1.8)
    rows = lc_rows(volts)
    middle = len(volts) // 2
    assert np.allclose(fits.shifted(rows[2], middle, rows[6][middle]), rows[6], rtol=1e-12)


def test_vco_rows_fill_unmeasured_points_and_bands():
    volts = fits.grid(1.8)
    rows = lc_rows(volts)
    middle = len(volts) // 2
    measured = {(code, middle): rows[code][middle] for code in range(8)}
    measured.update({(4, index): rows[4][index] for index in fits.CENTRAL_POINTS})
    measured.update({(3, index): rows[3][index] for index in fits.CANDIDATE_POINTS})
    table, complete = fits.vco_rows(volts, measured, 4)
    assert complete == [3, 4]
    assert np.allclose(table, rows, rtol=3e-4)
    assert fits.local_gain(volts, table[4], 0.9) == pytest.approx(
        (lc_rows(np.array([0.901]))[4][0] - lc_rows(np.array([0.899]))[4][0]) / 0.002, rel=0.03)


def test_vco_rows_take_a_predicted_frequency_for_an_untried_band():
    volts = fits.grid(1.8)
    rows = lc_rows(volts)
    middle = len(volts) // 2
    measured = {(code, middle): rows[code][middle] for code in range(2, 7)}
    measured.update({(4, index): rows[4][index] for index in fits.CENTRAL_POINTS})
    predicted = {0: rows[0][middle], 1: rows[1][middle], 7: rows[7][middle]}
    table, complete = fits.vco_rows(volts, measured, 4, predicted)
    assert complete == [4]
    assert np.allclose(table, rows, rtol=3e-4)
    with pytest.raises(BenchError):
        fits.vco_rows(volts, measured, 4)


# ------------------------------------------------------------------ band search

LADDER = {code: 5.29e9 / 1.022 ** code for code in range(8)}   # 4.54 to 5.29 GHz, band 0 fastest


def test_search_bands_follow_the_search_to_both_ends_of_the_range():
    # 150 MHz: band 4 counts 129.3 and is kept, 6 counts 123.8 and is not, 5 counts 126.5 and
    # may go either way, so the search ends on 5 or 4
    assert fits.search_bands(LADDER, [150e6]) == {4, 5, 6}

    # 156.25 MHz: band 4 counts 124.1 and is left, 2 counts 129.7 and is kept, 3 counts 126.9
    assert fits.search_bands(LADDER, [156.25e6]) == {2, 3, 4}
    assert fits.search_bands(LADDER, [150e6, 156.25e6]) == {2, 3, 4, 5, 6}


def test_search_bands_end_on_band_0_when_every_trial_is_slow():
    slow = {code: 0.9 * hz for code, hz in LADDER.items()}
    assert fits.search_bands(slow, [150e6]) == {0, 1, 2, 4}
    fast = {code: 1.1 * hz for code, hz in LADDER.items()}
    assert fits.search_bands(fast, [156.25e6]) == {4, 6, 7}


def test_search_bands_stop_at_an_unmeasured_trial():
    partial = {code: hz for code, hz in LADDER.items() if code != 6}
    assert fits.search_bands(partial, [150e6]) == {4, 6}
    assert fits.search_bands({}, [150e6, 156.25e6]) == {fits.FIRST_TRIAL}


def test_search_bands_take_both_ways_inside_the_margin_only():
    # band 4 at exactly 127 counts for 150 MHz
    near = {**LADDER, 4: 127 / 128 * 32 * 150e6}
    assert {2, 6} <= fits.search_bands(near, [150e6])
    clear = {**LADDER, 4: 131 / 128 * 32 * 150e6}
    assert 2 not in fits.search_bands(clear, [150e6])


def test_predicted_mids_continue_the_measured_step():
    measured = {code: LADDER[code] for code in (2, 3, 4)}
    predicted = fits.predicted_mids(measured)
    assert sorted(predicted) == list(range(8))
    assert all(predicted[code] == pytest.approx(LADDER[code], rel=1e-9) for code in range(8))
    assert predicted[3] == measured[3]
    with pytest.raises(BenchError):
        fits.predicted_mids({4: LADDER[4]})


def test_dilfd_rows_follow_the_measured_ratio():
    volts = fits.grid(1.8)
    vco = lc_rows(volts)
    middle = len(volts) // 2
    ratios = {(4, 1): 1.006, (4, middle): 1.004, (4, len(volts) - 2): 1.003, (2, middle): 1.008}
    dilfd = fits.dilfd_rows(volts, vco, ratios, 4)
    assert dilfd[4][middle] == pytest.approx(vco[4][middle] * 1.004 / 2)
    assert dilfd[4][1] == pytest.approx(vco[4][1] * 1.006 / 2)
    assert dilfd[2][1] == pytest.approx(vco[2][1] * 1.010 / 2)
    assert dilfd[7][middle] == pytest.approx(vco[7][middle] * 1.004 / 2)


def test_plan_bands_picks_the_bands_that_reach_the_targets():
    volts = fits.grid(1.8)
    rows = lc_rows(volts, bank=0.04e-12, fixed=0.52e-12)
    middle = len(volts) // 2
    mids = {code: rows[code][middle] for code in range(8)}
    chosen = fits.plan_bands(volts, mids, rows[3], (0.45, 1.35))
    expected = [code for code in range(8)
                if max(np.interp([0.45, 1.35], volts, rows[code])) >= 4.8e9
                and min(np.interp([0.45, 1.35], volts, rows[code])) <= 5.0e9]
    assert chosen == expected
    assert chosen


def test_model_grid_is_finer_and_passes_through_the_measured_points():
    volts = fits.grid(1.8)
    rows = lc_rows(volts)
    fine, table = fits.model_grid(volts, rows)
    assert fine.size == fits.MODEL_POINTS
    assert np.allclose(table[:, ::4], rows, rtol=1e-12)


# ------------------------------------------------------------------ FM transfer

def test_slice_gains_solve_the_ladder_coupling():
    gains = np.array([90e6, 60e6, 25e6, 15e6])
    base = {"freq": 4.9e9, "across": np.array([0.1, -0.3, -0.6, -0.9])}
    coupling = np.array([[-0.05, -0.02, -0.01, 0.0], [-0.02, -0.05, -0.02, 0.0], [-0.01, -0.02, -0.04, 0.0]])
    pushed = [{"freq": base["freq"] + row @ gains, "across": base["across"] + row} for row in coupling]
    assert np.allclose(fits.slice_gains(base, pushed, gains.sum()), gains, rtol=1e-9)


def test_slice_gains_refuse_a_push_that_did_not_move_its_slice():
    base = {"freq": 4.9e9, "across": np.zeros(4)}
    pushed = [{"freq": 4.9e9, "across": np.array([-0.05, 0, 0, 0])},
              {"freq": 4.9e9, "across": np.array([0, -0.001, 0, 0])},
              {"freq": 4.9e9, "across": np.array([0, 0, -0.05, 0])}]
    with pytest.raises(BenchError):
        fits.slice_gains(base, pushed, 2e8)


def test_slice_weights_interpolate_along_vctrl_and_hold_past_the_ends():
    gains = {0.5: np.array([150e6, 20e6, 10e6, 10e6]), 1.0: np.array([-20e6, 60e6, 80e6, 50e6])}
    assert np.allclose(fits.slice_weights(gains, 0.3), gains[0.5] / gains[0.5].sum())
    middle = fits.slice_weights(gains, 0.75)
    assert np.allclose(middle, (gains[0.5] + gains[1.0]) / (gains[0.5] + gains[1.0]).sum())
    assert middle.sum() == pytest.approx(1.0)


def test_fit_fm_recovers_two_poles_of_the_weighted_slices():
    freqs = np.logspace(4, 8, 81)
    poles = [(28e-9, 0.08), (140e-9, 0.13)]
    network = looptf.Network.from_branches(0.3e-12, [(2e3, 1.1e-12)], freqs, 1 - 0.21, poles)
    network.slices = np.array([network.fm, network.fm * 1.0])
    fits.with_fm(network, np.array([0.4, 0.6]))
    direct, fitted, worst = fits.fit_fm(network)
    assert worst < 1e-4
    assert direct == pytest.approx(1 - 0.21, abs=1e-4)
    assert sorted(tau for tau, _ in fitted) == pytest.approx([28e-9, 140e-9], rel=1e-3)


def test_tank_session_pushes_both_gates_of_one_slice_in_its_own_run():
    deck = fits.tank_deck(4)
    assert "ipush3p xvco.xvar3.gate_p 0 dc 0" in deck and "ipush3n xvco.xvar3.gate_n 0 dc 0" in deck
    assert "xvco vdd 0 vctrl vdd 0 0 vco_p" in deck
    control = fits.tank_control(4, [(0.9, None), (0.6, 2)]).split("run\n")
    assert len(control) == 3
    assert "alter vctl dc = 0.900000" in control[0] and "alter vctl dc = 0.600000" in control[1]
    assert f"{-fits.SLICE_CURRENT:.4e}" not in control[0]
    assert f"alter ipush3p dc = {-fits.SLICE_CURRENT:.4e}" in control[1]
    assert f"alter ipush3n dc = {-fits.SLICE_CURRENT:.4e}" in control[1]
    assert "alter ipush1p dc = 0.0000e+00" in control[1]
    assert control[1].startswith("wrdata tank_b4_v900.txt") and control[2].startswith("wrdata tank_b4_v600_s3.txt")


# ------------------------------------------------------------------ divide check

def chirp_phase(time, start_hz=4.3971e9, pull=0.02, tau=1.2e-9):
    """VCO phase in cycles of a tank still settling: frequency start_hz (1 + pull exp(-t/tau))."""
    return start_hz * (time + pull * tau * (1 - np.exp(-time / tau)))


def edges_of(phase_of, stop, offset=0.0, step=0.1e-12):
    time = np.arange(0.0, stop, step)
    phase = phase_of(time) - offset
    whole = np.floor(phase)
    index = np.flatnonzero(np.diff(whole) > 0)
    return time[index] + step * (whole[index + 1] - phase[index]) / (phase[index + 1] - phase[index])


def chirp_edges(stop=5.5e-9, slip_at=None):
    """VCO edges of a settling chirp and DILFD edges at exactly half of it, its lock phase also
    settling; slip_at drops one VCO cycle from the DILFD's count from that time on."""
    vco = edges_of(chirp_phase, stop)

    def half(time):
        lag = 0.3 + 0.2 * np.exp(-time / 1.5e-9)
        cycles = 0.5 * (chirp_phase(time) - lag)
        if slip_at is not None:
            cycles = cycles - 0.5 * (time >= slip_at)
        return cycles
    return vco, edges_of(half, stop)


def test_divide_check_passes_an_exact_half_with_a_settling_chirp():
    # the ss_cold case: a window from 3 to 5.5 ns while the tank still settles
    vco, dilfd = chirp_edges()
    departure = fits.divide_departure(vco, dilfd, 3e-9)
    assert departure < 0.05

    # mean frequencies over their own spans, as the check once read them, differ by more
    # than 3e-4 on the same edges
    raw = measure.frequency(vco, start=3e-9)
    halved = measure.frequency(dilfd, start=3e-9, least=5)
    assert abs(raw / (2 * halved) - 1) > 3e-4


def test_divide_check_refuses_one_slipped_cycle():
    vco, dilfd = chirp_edges(slip_at=4.2e-9)
    assert fits.divide_departure(vco, dilfd, 3e-9) > 0.9
    vco, dilfd = chirp_edges()
    assert fits.divide_departure(vco, np.delete(dilfd, dilfd.size - 4), 3e-9) > 1.9
    assert fits.divide_departure(np.delete(vco, vco.size - 6), dilfd, 3e-9) > 0.9
    assert fits.divide_departure(vco, vco, 3e-9) > 5


def test_divide_check_refuses_garbled_or_short_edges():
    vco, dilfd = chirp_edges()
    with pytest.raises(BenchError):
        fits.divide_departure(vco, dilfd[::-1], 3e-9)
    with pytest.raises(BenchError):
        fits.divide_departure(np.append(vco, np.nan), dilfd, 3e-9)
    with pytest.raises(BenchError):
        fits.divide_departure(vco[vco < 4.5e-9], dilfd, 3e-9)
    with pytest.raises(BenchError):
        fits.divide_departure(vco, dilfd[dilfd < 3.5e-9], 3e-9)
    with pytest.raises(BenchError):
        fits.divide_departure(vco, [], 3e-9)


def tank_table(slip_at=None, step=1e-12):
    """Tank bench columns of a chirping VCO, a DILFD at half of it and a CML divider at a quarter."""
    time = np.arange(0.0, fits.TANK_STOP, step)
    vco = 2 * np.pi * chirp_phase(time)
    dilfd = 0.5 * vco - 2 * np.pi * 0.15
    if slip_at is not None:
        dilfd = dilfd - np.pi * (time >= slip_at)
    cml = 0.5 * dilfd - 0.4
    return {"time": time,
            "v(vco_p)": 1.8 + 0.4 * np.sin(vco), "v(vco_n)": 1.8 - 0.4 * np.sin(vco),
            "v(dil_p)": 0.9 + 0.3 * np.sin(dilfd), "v(dil_n)": 0.9 - 0.3 * np.sin(dilfd),
            "v(cml_p)": 1.5 + 0.2 * np.sin(cml), "v(cml_n)": 1.5 - 0.2 * np.sin(cml)}


def test_tank_figures_read_a_settling_tank_and_refuse_a_slip():
    figures = fits.tank_figures(tank_table(), 6, 0.855)
    assert figures["departure"] < 0.05
    middle = 0.5 * (fits.TANK_FROM + fits.TANK_STOP)
    assert figures["freq"] == pytest.approx(fits.corrected(4.3971e9 * (1 + 0.02 * np.exp(-middle / 1.2e-9)),
                                                           fits.TANK_STEP), rel=2e-3)
    with pytest.raises(BenchError, match="does not divide by 2 at band 6"):
        fits.tank_figures(tank_table(slip_at=middle + 0.2e-9), 6, 0.855)


class TableRunner:
    """Stands in for ngspice: writes the settling tank's table for every wrdata of a session."""

    def __init__(self, folder, slip_at=None):
        self.folder, self.slip_at, self.sessions = folder, slip_at, []

    def run(self, name, body, control, stage):
        self.sessions.append(name)
        table = tank_table(self.slip_at)
        for line in control.splitlines():
            if line.startswith("wrdata "):
                names = line.split()[2:]
                rows = np.column_stack([table["time"]] + [table.get(vector, table["v(vco_p)"]) for vector in names])
                text = " time " + " ".join(names) + "\n" + "\n".join(" ".join(f"{x:.12e}" for x in row) for row in rows)
                (self.folder / line.split()[1]).write_text(text + "\n")
        return ""


def test_tank_jobs_read_every_run_of_a_session(tmp_path):
    runner = TableRunner(tmp_path)
    runs = fits.TankJobs(fits.Pool(), runner, fits.grid(1.71))
    runs.submit(6, [(4, None), (2, None), (2, 1)])
    runs.submit(5, [(4, None)])
    assert sorted(runs.measured()) == [(5, 4), (6, 2), (6, 4)]
    assert sorted(runs.measured(4)) == [(5, 4), (6, 4)]
    assert runs.get(6, 2, 1)["freq"] == pytest.approx(runs.get(6, 4)["freq"])
    assert runs.departure() < 0.05
    assert sorted(runner.sessions) == ["tank_b5_v855", "tank_b6_v855_and_2"]
    with pytest.raises(BenchError, match="does not divide"):
        fits.tanks(TableRunner(tmp_path, slip_at=2.45e-9), 6, [(0.855, None)])
