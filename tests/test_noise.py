# ---------------------------------------------------------------------------
# test_noise.py   Known-answer tests of the noise budget's arithmetic
# ---------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import noise  # noqa: E402
from spicerun import BenchError  # noqa: E402

FREQS = np.logspace(3, 8, 51)


# ------------------------------------------------------------------ integration

def test_integral_of_inverse_square():
    density = 1e-6 / FREQS ** 2
    expected = 1e-6 * (1 / 1e4 - 1 / 2e7)
    assert noise.integrate_spectrum(FREQS, density, 1e4, 2e7) == pytest.approx(expected, rel=1e-9)


def test_integral_of_inverse_and_flat():
    assert noise.integrate_spectrum(FREQS, 3.0 / FREQS, 1e4, 1e6) == pytest.approx(3.0 * math.log(100), rel=1e-9)
    assert noise.integrate_spectrum(FREQS, np.full(FREQS.size, 2.0), 1e4, 2e7) == pytest.approx(2.0 * (2e7 - 1e4))


def test_jitter_of_flat_phase_noise():
    # -100 dBc/Hz flat over 10 kHz to 20 MHz at 4.9 GHz
    density = np.full(FREQS.size, 2 * 10 ** (-100 / 10))
    expected = math.sqrt(2e-10 * (2e7 - 1e4)) / (2 * math.pi * 4.9e9)
    assert noise.jitter_seconds(FREQS, density, 4.9e9) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("low, high, density", [
    (1e2, 1e6, None),
    (1e4, 1e9, None),
    (1e6, 1e4, None),
    (1e4, 1e6, "zero"),
])
def test_integral_refuses_bad_input(low, high, density):
    values = np.zeros(FREQS.size) if density == "zero" else 1 / FREQS
    with pytest.raises(BenchError):
        noise.integrate_spectrum(FREQS, values, low, high)


# ------------------------------------------------------------------ ISF combination

PHASE = 2 * np.pi * np.arange(32) / 32


def test_white_noise_on_a_sine():
    gamma = 2e12 * np.sin(PHASE)
    white, _ = noise.isf_coefficients(gamma, np.full(32, 1e-22), {})
    assert white == pytest.approx(0.5 * (2e12) ** 2 * 1e-22, rel=1e-12)


def test_cyclostationary_noise_follows_the_isf():
    # noise present only where the ISF is largest counts more than noise where it is small
    gamma = np.cos(PHASE)
    near_peak = noise.isf_coefficients(gamma, np.where(np.abs(gamma) > 0.7, 1.0, 0.0), {})[0]
    near_zero = noise.isf_coefficients(gamma, np.where(np.abs(gamma) < 0.7, 1.0, 0.0), {})[0]
    assert near_peak > 3 * near_zero


def test_flicker_upconverts_through_the_dc_term():
    gamma = np.sin(PHASE)
    amplitude = 1e-9 * np.sign(np.sin(PHASE))
    _, part = noise.isf_coefficients(gamma, np.zeros(32), {"tail": amplitude})
    assert part["tail"] == pytest.approx((2e-9 / math.pi) ** 2, rel=0.01)


def test_flicker_in_quadrature_does_not_upconvert():
    # samples between the sign changes, as the held-tank points fall
    middle = PHASE + np.pi / 32
    gamma = np.cos(middle)
    amplitude = 1e-9 * np.sign(np.sin(middle))
    _, part = noise.isf_coefficients(gamma, np.zeros(32), {"tail": amplitude})
    assert part["tail"] < 1e-6 * (1e-9) ** 2


def test_flicker_columns_by_offset():
    gamma = np.sin(PHASE)
    amplitude = np.outer(np.sign(np.sin(PHASE)), [1e-9, 2e-9])
    _, part = noise.isf_coefficients(gamma, np.zeros(32), {"tail": amplitude})
    assert part["tail"][1] == pytest.approx(4 * part["tail"][0], rel=1e-9)


def test_fourier_fit_is_exact_on_harmonics():
    values = 0.2 + np.sin(PHASE) + 0.3 * np.cos(3 * PHASE)
    evaluate = noise.fourier_fit(PHASE, values, 7)
    x = np.array([0.1, 1.7, 4.0])
    assert evaluate(x) == pytest.approx(0.2 + np.sin(x) + 0.3 * np.cos(3 * x), abs=1e-12)
    with pytest.raises(BenchError):
        noise.fourier_fit(PHASE[:10], values[:10], 7)


def held_tank_case(white, tail_white=1e-40, tail_flicker=0.0):
    """Held-tank and tail results of a tank with a sine ISF, its noise flat over the cycle."""
    freqs = np.array([1e3, 1e6, 1e9, 1e10, 3e10])
    found = {("xvco.xm_core_p", "thermal"): np.full(5, white), ("xvco.xm_core_p", "flicker"): np.full(5, 1e-60)}
    tail = (freqs, {"vco": tail_white + tail_flicker / freqs})
    isf = {"tank": {"phase": PHASE, "gamma": 1e12 * np.sin(PHASE)},
           "tail": {"phase": PHASE, "gamma": 3e11 + 1e11 * np.cos(2 * PHASE)}, "period": 1 / 4.9e9}
    transfer = {"icore_p": np.ones(32), "icore_n": np.ones(32)}
    return isf, {"phase": PHASE}, [(freqs, found)] * 32, transfer, tail


def test_vco_density_from_held_tank_white():
    # the sensed i_p - i_n drives the differential ISF at half its value
    f = np.array([1e5, 1e6])
    density, _, _ = noise.vco_phase_noise(*held_tank_case(4e-22), f)
    expected = 0.5 * (1e12) ** 2 * 1e-22 / (2 * np.pi * f) ** 2
    assert density["vco"] == pytest.approx(expected, rel=1e-3)


def test_vco_density_from_the_tail():
    # white tail noise takes the tail ISF's mean square, its flicker the square of its mean
    f = np.array([1e5, 1e6])
    density, _, tail_dc = noise.vco_phase_noise(*held_tank_case(1e-40, tail_white=1e-22), f)
    assert tail_dc == pytest.approx(3e11)
    mean_square = (3e11) ** 2 + 0.5 * (1e11) ** 2
    assert density["vco"] == pytest.approx(mean_square * 1e-22 / (2 * np.pi * f) ** 2, rel=1e-3)
    density, _, _ = noise.vco_phase_noise(*held_tank_case(1e-40, tail_flicker=4e-16), f)
    assert density["vco"] == pytest.approx((3e11) ** 2 * 4e-16 / f / (2 * np.pi * f) ** 2, rel=1e-3)


def test_harmonic_weights():
    values = 2 + 3 * np.cos(PHASE) + 4 * np.sin(2 * PHASE)
    order, weight = noise.harmonic_weights(PHASE, values, 3)
    expected = {0: 4.0, 1: 2.25, -1: 2.25, 2: 4.0, -2: 4.0, 3: 0.0, -3: 0.0}
    assert dict(zip(order.tolist(), weight)) == pytest.approx(expected, abs=1e-12)


# ------------------------------------------------------------------ pump gating

SWEEP = np.logspace(3, 11.5, 86)


def test_gated_white_noise_scales_with_duty():
    duty, fref = 0.03, 153.125e6
    result = noise.gated_density([1e4, 1e6], SWEEP, np.full(SWEEP.size, 1e-22), duty, fref)
    assert result == pytest.approx([duty * 1e-22] * 2, rel=1e-3)


def test_gated_flicker_scales_with_duty_squared():
    duty, fref = 0.03, 153.125e6
    result = noise.gated_density([1e3], SWEEP, 1e-16 / SWEEP, duty, fref)[0]
    assert result == pytest.approx(duty ** 2 * 1e-16 / 1e3, rel=0.02)


def test_pump_windows_add_flicker_coherently():
    fref, reset, offset = 150e6, 180e-12, 40e-12
    flicker = 1e-16 / SWEEP
    states = {"both": (SWEEP, {("xcp.xsrc", "flicker"): flicker}),
              "single": (SWEEP, {("xcp.xsrc", "flicker"): 4 * flicker})}
    result = noise.pump_output_density(states, np.array([1e3]), fref, reset, offset)["pump"][0]
    expected = (reset * fref * 1e-8 + offset * fref * 2e-8) ** 2 / 1e3
    assert result == pytest.approx(expected, rel=0.02)


# ------------------------------------------------------------------ ISF steps

def test_phase_steps_over_a_drift():
    # each kick's phase settles exponentially (3 cycles) to its step, on a start-up drift
    period = 1 / 4.9e9
    kicks = noise.FIRST_KICK + np.arange(noise.KICKS) * (noise.KICK_SPACING + 1 / noise.KICKS) * period
    count = int((kicks[-1] - 3e-9) / period) + noise.KICK_SPACING + 4
    cycle = np.arange(count)
    crossings = 3e-9 + cycle * period + 2e-12 * (1 - np.exp(-cycle / 150.0))
    steps = 300e-15 * np.sin(np.arange(noise.KICKS)) + 50e-15
    for kick, step in zip(kicks, steps):
        after = np.nonzero(crossings > kick)[0]
        crossings[after] += step * (1 - 0.4 * np.exp(-(after - after[0]) / 3.0))
    found, residual, settling = noise.phase_steps(crossings, kicks)
    assert found == pytest.approx(steps, abs=3e-15)
    assert residual < 1e-15
    assert settling == pytest.approx(3.0)


def test_phase_steps_need_room_after_the_last_kick():
    period = 1 / 4.9e9
    kicks = noise.FIRST_KICK + np.arange(4) * noise.KICK_SPACING * period
    crossings = 3e-9 + np.arange(int((kicks[-1] - 3e-9) / period) + 2) * period
    with pytest.raises(BenchError):
        noise.phase_steps(crossings, kicks)


# ------------------------------------------------------------------ kick placement

def drifting_crossings(count=700, period=204.29e-12, drift=2.5e-4, start=0.1e-9):
    """Crossings of an oscillator whose period creeps up by drift over about 200 cycles."""
    cycle = np.arange(count)
    lengths = period * (1 + drift * (1 - np.exp(-cycle / 200.0)))
    return start + np.concatenate([[0.0], np.cumsum(lengths[:-1])])


def test_kicks_follow_the_measured_crossings():
    # the nominal period is 0.04% short, as the lock point's was in the kick deck at ss
    crossings = drifting_crossings()
    kicks = noise.kick_times(crossings)
    phase = noise.kick_phases(crossings, kicks)
    target = 2 * np.pi * (np.arange(noise.KICKS) + 0.5) / noise.KICKS
    assert phase == pytest.approx(target, abs=1e-3)
    for picked in (slice(0, None, 2), slice(1, None, 2)):
        assert noise.largest_gap(phase[picked]) == pytest.approx(4 * np.pi / noise.KICKS, rel=1e-3)
    assert np.all(np.diff(np.searchsorted(crossings, kicks)) == noise.KICK_SPACING)


def test_nominal_spacing_would_leave_a_gap():
    # the same crossings with kicks a fixed (KICK_SPACING + 1/KICKS) nominal periods apart
    crossings = drifting_crossings()
    nominal = 204.2164e-12
    kicks = noise.FIRST_KICK + np.arange(noise.KICKS) * (noise.KICK_SPACING + 1 / noise.KICKS) * nominal
    assert noise.largest_gap(noise.kick_phases(crossings, kicks)[::2]) > 2 * np.pi / 8


def trap_period(true_hz, step):
    return math.pi * step / math.atan(math.pi * true_hz * step)


def test_trap_time_scale_takes_a_coarse_run_to_the_fine_step():
    # a 4.9 GHz tank: 50 steps a cycle run 0.13% long, 200 steps 0.008%
    coarse, fine = 4.08e-12, 1.02e-12
    scale = noise.trap_time_scale(trap_period(4.9e9, coarse), coarse, fine)
    assert scale == pytest.approx(trap_period(4.9e9, fine) / trap_period(4.9e9, coarse), rel=1e-12)
    assert 1 - scale == pytest.approx((math.pi * 4.9e9) ** 2 * (coarse ** 2 - fine ** 2) / 3, rel=0.01)
    assert noise.trap_time_scale(trap_period(4.9e9, fine), fine, fine) == pytest.approx(1.0, abs=1e-12)

    # 300 cycles of the coarse run land on the fine run's crossings within 0.1 degree
    true_period = 1 / 4.9e9
    coarse_edges = 300 * trap_period(4.9e9, coarse)
    assert abs(coarse_edges * scale - 300 * trap_period(4.9e9, fine)) < true_period / 3600


def test_trap_time_scale_refuses_steps_that_do_not_fit():
    with pytest.raises(BenchError):
        noise.trap_time_scale(204e-12, 1e-12, 2e-12)
    with pytest.raises(BenchError):
        noise.trap_time_scale(204e-12, 60e-12, 1e-12)
    with pytest.raises(BenchError):
        noise.trap_time_scale(204e-12, 4e-12, 0.0)


def test_kick_times_need_enough_crossings():
    with pytest.raises(BenchError, match="too few to place"):
        noise.kick_times(drifting_crossings(count=300))


def test_largest_gap_wraps_round_the_cycle():
    assert noise.largest_gap(np.radians([10, 100, 200, 300])) == pytest.approx(np.radians(100))
    assert noise.largest_gap(np.radians([350, 20, 50])) == pytest.approx(np.radians(300))


def test_kick_deck_alternates_tank_and_tail():
    crossings = drifting_crossings()
    kicks = noise.kick_times(crossings)
    deck = noise.kick_deck(2, 0.85, kicks, 130e-9, 1e-12)
    tank = deck.split("ikick_tank", 1)[1].split("ikick_tail", 1)[0]
    tail = deck.split("ikick_tail", 1)[1].split(".ic", 1)[0]
    peak = f"{2 * noise.KICK_CHARGE / noise.KICK_WIDTH:.6e}"
    assert tank.count(peak) == tail.count(peak) == noise.KICKS // 2
    assert f"{kicks[0]:.6e} 0" in tank and f"{kicks[1]:.6e} 0" in tail
    free = noise.kick_deck(2, 0.85, [], 130e-9, 1e-12)
    assert peak not in free and free.count("1.300000e-07 0)") == 2


# ------------------------------------------------------------------ files and inputs

def raw_text(rows):
    """A small ASCII noise raw file: two devices at two frequencies."""
    names = ["frequency\tfrequency grid=3", "inoise_spectrum\tvoltage-density",
             "onoise.m.xa.xm1.msky130_fd_pr__nfet_01v8\tvoltage-density",
             "onoise.m.xa.xm1.msky130_fd_pr__nfet_01v8.1overf\tvoltage-density",
             "onoise.m.xa.xm1.msky130_fd_pr__nfet_01v8.id\tvoltage-density",
             "onoise.m.xa.xm1.msky130_fd_pr__nfet_01v8.rd\tvoltage-density",
             "onoise_r.xb.xr1.rbody_1overf\tvoltage-density",
             "onoise_r.xb.xr1.rbody_thermal\tvoltage-density",
             "onoise_spectrum\tvoltage-density"]
    lines = ["Title: * two devices", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", "No. Points: 2", "Variables:"]
    lines += [f"\t{index}\t{name}" for index, name in enumerate(names)]
    lines.append("Values:")
    for point, row in enumerate(rows):
        lines.append(f" {point}\t{row[0]:.15e}")
        lines += [f"\t{value:.15e}" for value in row[1:]]
    return "\n".join(lines) + "\n"


RAW_ROWS = [[1e3, 1e-6, 5e-9, 4e-9, 3e-9, 0.0, 1e-9, 2e-9, 6e-9],
            [1e6, 1e-6, 3e-9, 1e-10, 3e-9, 4e-10, 1e-11, 2e-9, 4e-9]]


def raw_file(folder, edit=None):
    text = raw_text(RAW_ROWS)
    if edit:
        text = edit(text)
    path = folder / "noise.raw"
    path.write_text(text)
    return path


def test_raw_file_generators(tmp_path):
    found = noise.generators(noise.read_raw(raw_file(tmp_path)))
    assert set(found) == {("xa.xm1", "flicker"), ("xa.xm1", "thermal"), ("xb.xr1.rbody", "flicker"),
                          ("xb.xr1.rbody", "thermal")}
    assert found["xa.xm1", "thermal"] == pytest.approx([9e-18, 9e-18 + 1.6e-19])
    assert found["xa.xm1", "flicker"] == pytest.approx([1.6e-17, 1e-20])


def test_missing_raw_file_refused(tmp_path):
    with pytest.raises(BenchError, match="no such raw file"):
        noise.generators(noise.read_raw(tmp_path / "missing.raw"))


@pytest.mark.parametrize("edit, words", [
    (lambda text: text.replace("4.000000000000000e-09", "4.0000x0e-09"), "unreadable number"),
    (lambda text: text[:text.index(" 1\t")].rsplit("\n\t", 6)[0] + "\n", "numbers for 2 points"),
    (lambda text: text.replace("Flags: real", "Flags: complex"), "not an ASCII raw file of a real plot"),
    (lambda text: text.replace("onoise_r.xb.xr1.rbody_thermal", "onoise_d.xb.xd1.shot"),
     "form this budget does not read"),
], ids=["garbled", "short", "complex", "unknown_vector"])
def test_raw_file_refused(tmp_path, edit, words):
    with pytest.raises(BenchError, match=words):
        noise.generators(noise.read_raw(raw_file(tmp_path, edit)))


def test_unknown_device_has_no_group():
    with pytest.raises(BenchError, match="belongs to no source"):
        noise.group_of("xdiv.xm1", [("xcp.", "pump")])


def test_rest_offset_from_mismatch_and_from_the_lock():
    params = {"icp_up_a": [0, 0, 100e-6, 0], "icp_dn_a": [0, 0, 110e-6, 0], "pfd_reset_s": 150e-12}
    assert noise.rest_offset({}, params, 2) == (pytest.approx(15e-12), "pump mismatch")
    params["icp_up_a"], params["icp_dn_a"] = params["icp_dn_a"], params["icp_up_a"]
    assert noise.rest_offset({}, params, 2)[0] == pytest.approx(150e-12 * (100 / 110 - 1))
    assert noise.rest_offset({"rest_offset_s": 40e-12}, params, 2) == (40e-12, "lock")
    with pytest.raises(BenchError):
        noise.rest_offset({}, {"icp_up_a": [1, 1, 1, 1]}, 2)
