# ---------------------------------------------------------------------------
# noise.py   Phase-noise and jitter budget of the loop
# ---------------------------------------------------------------------------
"""Random jitter at one corner, estimated from the transistors' .noise and impulse sensitivity.

ngspice has no periodic noise analysis and its devices are silent in transient, so every
figure here is an estimate. budget() takes the lock point as a dict: band, vctrl_v, fref_hz,
kvco_hz_per_v, icp_a, r_ohm and c1_f, the Vctrl network either as network (a looptf.Network)
or as freqs_hz, admittance, tune_vco and tune_dilfd, and optionally icp_code (2 when absent)
and rest_offset_s, the resting phase of fb behind ref (positive when the up pulse is the
longer one; from the pump's DC mismatch when absent).
"""

import json
import math
import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy.interpolate import BSpline

sys.path.insert(0, str(Path(__file__).resolve().parent))
import loopmeas as measure  # noqa: E402
import looptf  # noqa: E402
from spicerun import BenchError, bits  # noqa: E402

# ------------------------------------------------------------------ settings

JITTER_BAND      = (10e3, 20e6)
GRID             = (1e3, 100e6, 40)      # budget spectra: low, high, points a decade
STAGE            = "noise"

KICKS            = 24                    # ISF samples, tank and tail node in turn
KICK_SPACING     = 12                    # cycles from kick to kick
KICK_SKIP        = 2                     # cycles left out after a kick
KICK_CHARGE      = 10e-15
KICK_WIDTH       = 2e-12
FIRST_KICK       = 8e-9
FIT_FROM         = 5e-9
FREE_MARGIN      = 0.02                  # kick-free run past the nominal period
STEPS_PER_CYCLE  = 200
FREE_STEPS       = 50                    # steps a cycle of the kick-free run, which only places the kicks
SPLINE_KNOTS     = 24                    # cycles between knots of the drift spline
ISF_HARMONICS    = 5                     # 12 samples a node fit 11 terms

BIAS_POINTS      = 32                    # held-tank operating points over one cycle
VCO_SWEEP        = (1e3, 30e9, 3)
NETWORK_SWEEP    = (1e3, 1e9, 5)
PUMP_SWEEP       = (1e3, 300e9, 5)
CHOKE_H          = 1e6                   # DC path to Vctrl that is open at every noise frequency

DAC_MID          = "100000"
CML_INPUT_F      = 30e-15                # CML divider clock input, as in the vctrl_ac bench
BUFFER_LOAD_F    = 50e-15

MOS_GENERATORS   = {"1overf", "id", "igb", "igd", "igs", "rbdb", "rbpb", "rbpd", "rbps", "rbsb",
                    "rd", "rg", "rs"}
TAIL_PATH        = ("xvco.xm_tail", "xvco.xm_ref", "xvco.xr_filt", "xbias.")
VCO_GROUPS       = [("xvco.", "vco"), ("xlv.", "vco"), ("xbias.", "bias")]


# ------------------------------------------------------------------ inputs

def _lookup(source, name, default=None):
    value = source.get(name, default) if isinstance(source, dict) else getattr(source, name, default)
    if value is None:
        raise BenchError(f"noise budget needs {name}, which the caller did not give")
    return value


def _network(lock):
    network = lock.get("network")
    if network is not None:
        return network
    return looptf.Network(_lookup(lock, "freqs_hz"), _lookup(lock, "admittance"),
                          _lookup(lock, "tune_vco"), lock.get("tune_dilfd"))


def rest_offset(lock, params, code):
    """Resting phase of fb behind ref: the caller's figure, else the pump's DC mismatch."""
    if lock.get("rest_offset_s") is not None:
        return float(lock["rest_offset_s"]), "lock"
    up = float(_lookup(params, "icp_up_a")[code])
    down = float(_lookup(params, "icp_dn_a")[code])
    reset = float(_lookup(params, "pfd_reset_s"))
    return reset * (down / up - 1), "pump mismatch"


# ------------------------------------------------------------------ ngspice files

def read_raw(path):
    """Vectors of an ASCII raw file of one real plot."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no such raw file")
    text = path.read_text()
    head, separator, body = text.partition("\nValues:\n")
    variables = re.search(r"No\. Variables:\s*(\d+)", head)
    points = re.search(r"No\. Points:\s*(\d+)", head)
    if not separator or not variables or not points or "Flags: real" not in head:
        raise BenchError(f"{path}: not an ASCII raw file of a real plot")
    count, rows = int(variables.group(1)), int(points.group(1))
    listing = head.split("Variables:\n", 1)[1].splitlines()
    names = [line.split()[1] for line in listing[:count]]
    words = body.split()
    if len(words) != rows * (count + 1):
        raise BenchError(f"{path}: {len(words)} numbers for {rows} points of {count} vectors")
    try:
        table = np.array(words, dtype=float).reshape(rows, count + 1)[:, 1:]
    except ValueError:
        raise BenchError(f"{path}: unreadable number") from None
    if not np.all(np.isfinite(table)):
        raise BenchError(f"{path}: holds nan or inf")
    return {name: table[:, k] for k, name in enumerate(names)}


def generators(vectors):
    """Noise densities by generator: {(device, kind): V^2/Hz array}, kind 'flicker' or 'thermal'.

    Device totals are dropped, since their generators are kept. A density vector that fits
    neither the MOSFET nor the resistor naming is an error, so that no source goes missing.
    """
    found = {}
    for name, density in vectors.items():
        if name in ("frequency", "inoise_spectrum", "onoise_spectrum"):
            continue
        if name.startswith("onoise.m."):
            parts = name[len("onoise.m."):].split(".")
            if parts[-1] not in MOS_GENERATORS:
                continue
            device, generator = ".".join(parts[:-2]), parts[-1]
        elif name.startswith("onoise_r."):
            stem, _, generator = name[len("onoise_r."):].rpartition("_")
            if generator not in ("thermal", "1overf"):
                if f"{name}_thermal" in vectors:
                    continue
                raise BenchError(f"noise vector {name} is not split into thermal and flicker")
            device = stem
        elif name.startswith("inoise"):
            continue
        else:
            raise BenchError(f"noise vector {name} has a form this budget does not read")
        kind = "flicker" if generator == "1overf" else "thermal"
        key = (device, kind)
        found[key] = found.get(key, 0.0) + np.asarray(density, float) ** 2
    if not found:
        raise BenchError("the noise run listed no generators (summary points missing?)")
    return found


def group_of(device, groups):
    for prefix, group in groups:
        if device.startswith(prefix):
            return group
    raise BenchError(f"noise of {device} belongs to no source of the budget")


def loglog(f, freqs, values, floor=1e-60):
    """Log-log interpolation of a positive spectrum, held at the ends."""
    x = np.log(np.clip(np.asarray(f, float), freqs[0], freqs[-1]))
    return np.exp(np.interp(x, np.log(freqs), np.log(np.maximum(values, floor))))


# ------------------------------------------------------------------ pure math

def integrate_spectrum(freqs, density, low, high):
    """Integral of a spectrum from low to high, exact for a power law between grid points."""
    freqs, density = np.asarray(freqs, float), np.asarray(density, float)
    if freqs.size < 2 or np.any(np.diff(freqs) <= 0) or np.any(density <= 0):
        raise BenchError("a spectrum to integrate needs rising frequencies and positive values")
    if low < freqs[0] * (1 - 1e-9) or high > freqs[-1] * (1 + 1e-9) or high <= low:
        raise BenchError(f"{low:.3g} to {high:.3g} Hz is not inside the spectrum")
    edges = np.unique(np.concatenate([[low, high], freqs[(freqs > low) & (freqs < high)]]))
    values = loglog(edges, freqs, density)
    total = 0.0
    for f0, f1, s0, s1 in zip(edges[:-1], edges[1:], values[:-1], values[1:]):
        slope = math.log(s1 / s0) / math.log(f1 / f0)
        if abs(slope + 1) < 1e-9:
            total += s0 * f0 * math.log(f1 / f0)
        else:
            total += s0 * f0 / (slope + 1) * ((f1 / f0) ** (slope + 1) - 1)
    return total


def jitter_seconds(freqs, phase_density, carrier_hz, band=JITTER_BAND):
    """rms jitter from a one-sided phase spectrum in rad^2/Hz."""
    return math.sqrt(integrate_spectrum(freqs, phase_density, *band)) / (2 * math.pi * carrier_hz)


def fourier_fit(phase, values, harmonics):
    """Least-squares Fourier series of a periodic function sampled at phases in rad."""
    phase, values = np.asarray(phase, float), np.asarray(values, float)
    if phase.size < 2 * harmonics + 2:
        raise BenchError(f"{phase.size} samples cannot fit {harmonics} harmonics")
    order = np.arange(1, harmonics + 1)
    matrix = np.hstack([np.ones((phase.size, 1)), np.cos(np.outer(phase, order)), np.sin(np.outer(phase, order))])
    coefficients, *_ = np.linalg.lstsq(matrix, values, rcond=None)

    def evaluate(x):
        x = np.asarray(x, float)
        return (coefficients[0] + np.cos(np.outer(x, order)) @ coefficients[1:harmonics + 1]
                + np.sin(np.outer(x, order)) @ coefficients[harmonics + 1:])
    return evaluate


def harmonic_weights(phase, values, harmonics):
    """Harmonic orders -K..K and the power weight of each in a periodic function.

    A noise current i(t) at a node of ISF Gamma gives a phase rate Gamma i, whose density
    at a low offset f is the sum of weight_k times the noise density at |f - k f0|.
    """
    evaluate = fourier_fit(phase, values, harmonics)
    x = 2 * np.pi * np.arange(8 * harmonics) / (8 * harmonics)
    spectrum = np.fft.rfft(evaluate(x)) / x.size
    order = np.arange(-harmonics, harmonics + 1)
    weight = np.abs(spectrum[np.abs(order)]) ** 2
    return order, weight


def isf_coefficients(gamma, white, flicker):
    """Hajimiri-Lee combination over one cycle, sampled at equal phase steps.

    gamma is the ISF in rad/C and white the current noise density (A^2/Hz) at each sample.
    flicker maps each device to its signed flicker amplitude (A/sqrt(Hz)) at each sample, with
    one column per offset frequency where it has two axes. Returns the white coefficient and
    the flicker coefficient of each device, both in A^2/Hz into the phase integrator, so that
    the phase density is coefficient / (2 pi f)^2.
    """
    gamma, white = np.asarray(gamma, float), np.asarray(white, float)
    white_part = float(np.mean(gamma ** 2 * white))
    flicker_part = {}
    for device, amplitude in flicker.items():
        amplitude = np.asarray(amplitude, float)
        weighted = gamma.reshape((-1,) + (1,) * (amplitude.ndim - 1)) * amplitude
        flicker_part[device] = np.mean(weighted, axis=0) ** 2
    return white_part, flicker_part


def gated_density(f, freqs, density, duty, fref, harmonics=None):
    """Low-offset density of a stationary noise switched on for duty of each reference cycle.

    The switched noise is the sum over harmonics k of |c_k|^2 times the noise at f - k fref,
    with |c_k| = duty |sinc(k duty)|; the harmonics past the sweep take its last value, with
    their weight from Parseval (the weights sum to duty).
    """
    f = np.atleast_1d(np.asarray(f, float))
    if duty <= 0:
        return np.zeros_like(f)
    if harmonics is None:
        harmonics = int(min(freqs[-1] / fref - 1, 40 / duty))
    k = np.arange(-harmonics, harmonics + 1)
    weight = (duty * np.sinc(k * duty)) ** 2
    offsets = np.abs(f[:, None] - k[None, :] * fref)
    total = (loglog(offsets, freqs, density) * weight[None, :]).sum(axis=1)
    return total + max(duty - weight.sum(), 0.0) * density[-1]


# ------------------------------------------------------------------ VCO: kicks

def _vco_loads(code, control):
    band2, band1, band0 = bits(code)
    dac = " ".join("vdd" if digit == "1" else "0" for digit in DAC_MID)
    return f"""
vsup vdd 0 {{vdd}}
vctl vset 0 {control:.6f}
rctl vset vctrl 1k
xbias vdd 0 vdd ib_vco ib_dil ib_cml ib_ob icp_ref bias
xvco vdd 0 vctrl {band2} {band1} {band0} vco_p vco_n ib_vco vco
xlv vco_p vco_n vdd coil_vco
xdil vdd 0 vco_p vco_n vctrl {band2} {band1} {band0} dil_p dil_n dil_ct ib_dil dilfd
xld dil_p dil_n dil_ct coil_dilfd
ccml_p dil_p 0 {CML_INPUT_F:.3e}
ccml_n dil_n 0 {CML_INPUT_F:.3e}
rcml ib_cml 0 10k
xob vdd 0 vco_p vco_n {dac} out_p out_n ib_ob outbuf
cop out_p 0 {BUFFER_LOAD_F:.3e}
con out_n 0 {BUFFER_LOAD_F:.3e}
xdd 0 out_p out_n det_p det_n duty_det
rpr icp_ref 0 10k
"""


def kick_times(crossings, start=FIRST_KICK):
    """Kick start times placed on the crossings of the kick-free run.

    Kick j falls in the cycle KICK_SPACING j after the first crossing past start, centred at
    (j + 1/2) / KICKS of that cycle, so that the tank kicks (even j) and the tail kicks (odd j)
    each step evenly round the cycle and no kick straddles a crossing.
    """
    crossings = np.asarray(crossings, float)
    first = int(np.searchsorted(crossings, start))
    cycles = first + KICK_SPACING * np.arange(KICKS)
    if cycles[-1] + 1 >= crossings.size:
        raise BenchError(f"the kick-free run holds {crossings.size} crossings, too few to place {KICKS} kicks "
                         f"{KICK_SPACING} cycles apart")
    length = crossings[cycles + 1] - crossings[cycles]
    return crossings[cycles] + (np.arange(KICKS) + 0.5) / KICKS * length - KICK_WIDTH / 2


def kick_deck(code, control, kicks, stop, step):
    pulses = {"tank": ["0 0"], "tail": ["0 0"]}
    for j, start in enumerate(kicks):
        pulses["tank" if j % 2 == 0 else "tail"] += [
            f"{start:.6e} 0", f"{start + KICK_WIDTH / 2:.6e} {2 * KICK_CHARGE / KICK_WIDTH:.6e}",
            f"{start + KICK_WIDTH:.6e} 0"]
    for points in pulses.values():
        points.append(f"{stop:.6e} 0")
    lines = {node: "\n+ ".join(" ".join(points[k:k + 6]) for k in range(0, len(points), 6))
             for node, points in pulses.items()}
    # The tank kick enters at vco_p and leaves at vco_n, a differential charge. The tail kick
    # enters the tail node from ground, the sign of a drop in the tail source's current.
    return _vco_loads(code, control) + f"""
ikick_tank vco_n vco_p pwl(
+ {lines["tank"]})
ikick_tail 0 xvco.tail pwl(
+ {lines["tail"]})
.ic v(vco_p)={{vdd+0.1}} v(vco_n)={{vdd-0.1}} v(dil_p)=1.0 v(dil_n)=0.8
.tran {step:.4e} {stop:.6e} 0 {step:.4e}
.options method=trap
"""


def kick_phases(crossings, kicks):
    """Phase (rad) of each kick's centre after the last rising crossing, in that crossing's cycle.

    The cycle is the one just before, which the kick has not yet moved.
    """
    crossings = np.asarray(crossings, float)
    centre = np.asarray(kicks, float) + KICK_WIDTH / 2
    last = np.searchsorted(crossings, centre) - 1
    if np.any(last < 1):
        raise BenchError("a kick comes before two crossings of the kick transient")
    length = crossings[last] - crossings[last - 1]
    return 2 * np.pi * ((centre - crossings[last]) / length % 1.0)


def largest_gap(phase):
    """Widest stretch of the cycle (rad) that holds no sample."""
    ordered = np.sort(np.mod(phase, 2 * np.pi))
    return float(np.max(np.diff(np.append(ordered, ordered[0] + 2 * np.pi))))


def phase_steps(crossings, kicks, skip=KICK_SKIP, knots=SPLINE_KNOTS, start=FIT_FROM):
    """Settled step in crossing time at each kick, over a smooth drift.

    The oscillator's slow nodes are still settling from start-up, so the crossings are fitted
    as a cubic spline in cycle count plus, at each kick, a step and an exponential approach to
    it. The approach is the amplitude settling, whose AM-to-PM conversion belongs to the
    kick's phase shift; its time constant is common to all kicks and chosen by least squares.
    Returns the settled steps (s), the rms residual (s) and the time constant (cycles).
    """
    crossings = np.asarray(crossings, float)
    crossings = crossings[crossings >= start]
    kicks = np.asarray(kicks, float)
    first = np.searchsorted(crossings, kicks)
    if crossings.size == 0 or np.any(first < 2) or np.any(first + skip + 3 > crossings.size):
        raise BenchError("the kick transient holds too few crossings around its kicks")
    if np.any(np.diff(first) < skip + 3):
        raise BenchError("kicks are too close for the settled cycles between them")
    cycle = np.arange(crossings.size, dtype=float)
    keep = np.ones(crossings.size, bool)
    for index in first:
        keep[index:index + skip] = False
    inner = np.arange(0, cycle[-1], knots)[1:]
    knot_vector = np.concatenate([[0.0] * 4, inner, [cycle[-1]] * 4])
    spline = BSpline.design_matrix(cycle, knot_vector, 3).toarray()
    since = cycle[:, None] - first[None, :]
    steps = (since >= 0).astype(float)
    scale = np.mean(np.diff(crossings))
    target = (crossings[keep] - crossings[0]) / scale
    best = None
    for tau in np.arange(1.0, 12.01, 0.25):
        decay = np.where(since >= 0, np.exp(-np.maximum(since, 0) / tau), 0.0)
        matrix = np.hstack([spline, steps, decay])[keep]
        solution, *_ = np.linalg.lstsq(matrix, target, rcond=None)
        residual = float(np.sqrt(np.mean((target - matrix @ solution) ** 2)))
        if best is None or residual < best[0]:
            best = (residual, solution, tau)
    residual, solution, tau = best
    settled = solution[spline.shape[1]:spline.shape[1] + kicks.size]
    return settled * scale, residual * scale, float(tau)


def _tank_run(runner, name, body):
    runner.run(name, body, f"run\nwrdata {name}.txt v(vco_p) v(vco_n) v(xvco.tail)", STAGE)
    table = measure.read_table(runner.folder / f"{name}.txt", ["time", "v(vco_p)", "v(vco_n)", "v(xvco.tail)"])
    table["edges"] = measure.crossings(table["time"], table["v(vco_p)"] - table["v(vco_n)"], 0.0)
    return table


def trap_time_scale(period, coarse, fine):
    """Factor from the times of a tank run at step coarse to those of the same run at step fine.

    Trap runs a tank of true frequency f at (1/(pi h)) atan(pi f h), so the coarse run's cycles are
    the longer ones. period is the coarse run's own.
    """
    if not 0 < fine <= coarse < period / 4:
        raise BenchError(f"steps of {coarse:.3e} and {fine:.3e} s do not fit a period of {period:.3e} s")
    true = math.tan(math.pi * coarse / period) / (math.pi * coarse)
    return (1 / period) / (math.atan(math.pi * true * fine) / (math.pi * fine))


def free_run(runner, code, control, period_guess, bias_points=BIAS_POINTS):
    """Kick-free run of the kick deck: kick times, and the tank waveform over one cycle.

    The oscillator in this deck runs slightly off the lock point's nominal period, and its
    slow nodes still drift while the kicks come, so the kicks are placed on this run's own
    crossings rather than on a fixed spacing. The run takes a quarter of the kicked run's steps
    and its times are scaled by trap's phase error, which places the last kick within 6 degrees
    of where the kicked run's own step would have.
    """
    step = period_guess / STEPS_PER_CYCLE
    coarse = period_guess / FREE_STEPS
    stop = FIRST_KICK + (KICKS * KICK_SPACING + 2) * period_guess * (1 + FREE_MARGIN)
    table = _tank_run(runner, "noise_free", kick_deck(code, control, [], stop, coarse))
    settled = table["edges"][table["edges"] >= FIT_FROM]
    if settled.size < 6:
        raise BenchError("the VCO did not oscillate before the first kick")
    scale = trap_time_scale(float(np.mean(np.diff(settled))), coarse, step)
    time, positive, negative = table["time"] * scale, table["v(vco_p)"], table["v(vco_n)"]
    edges = table["edges"] * scale
    if edges[(edges >= FIT_FROM) & (edges < FIRST_KICK)].size < 6:
        raise BenchError("the VCO did not oscillate before the first kick")
    kicks = kick_times(edges)
    window = edges[(edges >= kicks[0]) & (edges <= kicks[-1])]
    period = float(np.mean(np.diff(window)))

    # cycle in the middle of the kicks, phase 0 at the rising differential crossing
    middle = int(np.searchsorted(edges, kicks[KICKS // 2]))
    origin, length = edges[middle], edges[middle + 1] - edges[middle]
    instants = origin + length * np.arange(bias_points) / bias_points
    cycle = (time >= origin) & (time < origin + length)
    waveform = {"phase": 2 * np.pi * np.arange(bias_points) / bias_points,
                "vco_p": np.interp(instants, time, positive), "vco_n": np.interp(instants, time, negative),
                "common": float(np.mean(0.5 * (positive + negative)[cycle])),
                "tail": float(np.mean(table["v(xvco.tail)"][cycle]))}
    inside = (time >= window[0]) & (time <= window[-1])
    swing = (positive - negative)[inside]
    return {"kicks": kicks, "period": period, "step": step, "waveform": waveform,
            "amplitude": float(0.5 * (swing.max() - swing.min()))}


def vco_isf(runner, code, control, free):
    """ISF of the tank and of the tail node from the kick transient."""
    kicks, period = free["kicks"], free["period"]
    stop = kicks[-1] + (KICK_SPACING + 1) * period
    edges = _tank_run(runner, "noise_kicks", kick_deck(code, control, kicks, stop, free["step"]))["edges"]
    steps, residual, settling = phase_steps(edges, kicks)
    if residual > 0.1 * np.max(np.abs(steps)):
        raise BenchError(f"crossings scatter by {residual * 1e15:.2f} fs about the fit, "
                         f"against steps of {np.max(np.abs(steps)) * 1e15:.2f} fs")
    phase = kick_phases(edges, kicks)
    target = 2 * np.pi * (np.arange(KICKS) + 0.5) / KICKS
    miss = np.angle(np.exp(1j * (phase - target)))
    gamma = -2 * np.pi * steps / period / KICK_CHARGE
    isf = {"period": period, "residual": residual, "settling": settling, "amplitude": free["amplitude"],
           "placement_error": float(np.max(np.abs(miss)))}
    for node, picked in (("tank", slice(0, None, 2)), ("tail", slice(1, None, 2))):
        gap = largest_gap(phase[picked])
        if gap > 2 * np.pi / 8:
            raise BenchError(f"the {node} kicks leave {np.degrees(gap):.0f} degrees of the cycle unsampled")
        isf[node] = {"phase": phase[picked], "gamma": gamma[picked]}
    return isf


# ------------------------------------------------------------------ VCO: held tank

def held_tank_deck(code, control):
    band2, band1, band0 = bits(code)
    return f"""
vsup vdd 0 {{vdd}}
vctl vctrl 0 {control:.6f}
xbias vdd 0 vdd ib_vco ib_dil ib_cml ib_ob icp_ref bias
xvco vdd 0 vctrl {band2} {band1} {band0} vco_p vco_n ib_vco vco
xlv vco_p vco_n vdd coil_vco
* unused bias outputs held at a diode's voltage by noiseless sources
vib_dil ib_dil 0 0.8
vib_cml ib_cml 0 0.8
vib_ob ib_ob 0 0.8
vib_cp icp_ref 0 0.8
* tank held at an instant of its waveform; the sensed currents are what the devices push in
vhp vco_p 0 dc {{vdd}} ac 1
vhn vco_n 0 dc {{vdd}}
hsp sense_p 0 vhp 1
hsn sense_n 0 vhn 1
* probes for the pair's signed transfers into the tank
icore_p vco_p xvco.tail dc 0
icore_n vco_n xvco.tail dc 0
"""


def held_tank_control(waveform):
    # ngspice numbers the noise plots in order only while no other analysis comes between,
    # so every noise run goes first and the transfers follow.
    low, high, per_decade = VCO_SWEEP
    held = list(zip(waveform["vco_p"], waveform["vco_n"]))
    lines = ["set filetype=ascii"]
    for m, (p, n) in enumerate(held):
        lines += [f"alter vhp dc = {p:.6f}", f"alter vhn dc = {n:.6f}",
                  f"noise v(sense_p,sense_n) vhp dec {per_decade} {low:.4g} {high:.4g} 1",
                  f"setplot noise{2 * m + 1}", f"write noise_tank_{m}.raw"]
    for m, (p, n) in enumerate(held):
        lines += [f"alter vhp dc = {p:.6f}", f"alter vhn dc = {n:.6f}"]
        for probe in ("icore_p", "icore_n"):
            lines += [f"tf v(sense_p,sense_n) {probe}", "let gain = transfer_function",
                      f"echo transfer {m} {probe} $&gain"]
    return "\n".join(lines)


def tank_noise(runner, code, control, waveform):
    """Noise current into the tank and signed transfers at each held instant."""
    log = runner.run("noise_tank", held_tank_deck(code, control), held_tank_control(waveform), STAGE)
    points = len(waveform["phase"])
    transfer = {probe: np.full(points, np.nan) for probe in ("icore_p", "icore_n")}
    for m, probe, value in re.findall(r"^transfer (\d+) (\w+) (\S+)", log, re.M):
        transfer[probe][int(m)] = float(value)
    if any(np.isnan(values).any() for values in transfer.values()):
        raise BenchError("the held-tank run did not report every transfer")
    spectra = []
    for m in range(points):
        vectors = read_raw(runner.folder / f"noise_tank_{m}.raw")
        spectra.append((vectors["frequency"], generators(vectors)))
    return spectra, transfer


def tail_deck(code, control, waveform):
    band2, band1, band0 = bits(code)
    return f"""
vsup vdd 0 {{vdd}}
vctl vctrl 0 {control:.6f}
xbias vdd 0 vdd ib_vco ib_dil ib_cml ib_ob icp_ref bias
xvco vdd 0 vctrl {band2} {band1} {band0} vco_p vco_n ib_vco vco
xlv vco_p vco_n vdd coil_vco
vib_dil ib_dil 0 0.8
vib_cml ib_cml 0 0.8
vib_ob ib_ob 0 0.8
vib_cp icp_ref 0 0.8
* tank at its common mode and tail at its mean over the cycle; the sensed current is the
* tail source's noise
vhp vco_p 0 dc {waveform["common"]:.6f} ac 1
vhn vco_n 0 dc {waveform["common"]:.6f}
vtail xvco.tail 0 dc {waveform["tail"]:.6f}
hsense sense 0 vtail 1
"""


def tail_noise(runner, code, control, waveform):
    """Noise current of the tail source and what feeds it, by source group (A^2/Hz)."""
    low, high, per_decade = VCO_SWEEP
    control_lines = (f"set filetype=ascii\nnoise v(sense) vhp dec {per_decade} {low:.4g} {high:.4g} 1\n"
                     "setplot noise1\nwrite noise_tail.raw")
    runner.run("noise_tail", tail_deck(code, control, waveform), control_lines, STAGE)
    vectors = read_raw(runner.folder / "noise_tail.raw")
    found = generators(vectors)
    for prefix in TAIL_PATH:
        if not any(device.startswith(prefix) for device, _ in found):
            raise BenchError(f"no noise generator in {prefix}, so the tail path is incomplete")
    density = {}
    for (device, _), values in found.items():
        if device.startswith(TAIL_PATH):
            group = group_of(device, VCO_GROUPS)
            density[group] = density.get(group, 0.0) + values
    return vectors["frequency"], density


def vco_phase_noise(isf, waveform, spectra, transfer, tail, f):
    """Free-running phase density (rad^2/Hz) of the VCO's own noise, by source group.

    Sources at the tank take the tank's ISF with the current that the held tank senses at
    the carrier, and the pair's flicker its signed transfer into the tank. The tail source
    and everything that feeds it (mirror, filter, bias) inject at the tail node, so they take
    the tail node's ISF, harmonic by harmonic; its cycle average upconverts their flicker.
    """
    gamma = fourier_fit(isf["tank"]["phase"], isf["tank"]["gamma"], ISF_HARMONICS)(waveform["phase"])
    order, weight = harmonic_weights(isf["tail"]["phase"], isf["tail"]["gamma"], ISF_HARMONICS)
    carrier = 1 / isf["period"]
    f = np.asarray(f, float)

    # The sensed quantity is i_p - i_n, of which half drives the differential ISF.
    white, flicker = {}, {}
    for m, (freqs, found) in enumerate(spectra):
        for (device, kind), density in found.items():
            group = group_of(device, VCO_GROUPS)
            if device.startswith(TAIL_PATH):
                continue
            if kind == "thermal":
                white.setdefault(group, np.zeros(len(spectra)))[m] += loglog(carrier, freqs, density) / 4
            else:
                sign = {"xvco.xm_core_p": np.sign(transfer["icore_p"][m]),
                        "xvco.xm_core_n": np.sign(transfer["icore_n"][m])}.get(device, 1.0)
                entry = flicker.setdefault((group, device), np.zeros((len(spectra), f.size)))
                entry[m] = sign * np.sqrt(loglog(f, freqs, density)) / 2

    density = {}
    for group, values in white.items():
        coefficient, _ = isf_coefficients(gamma, values, {})
        density[group] = density.get(group, 0.0) + coefficient / (2 * np.pi * f) ** 2
    _, parts = isf_coefficients(gamma, np.zeros(gamma.size), flicker)
    for (group, _), part in parts.items():
        density[group] = density.get(group, 0.0) + part / (2 * np.pi * f) ** 2
    tail_freqs, tail_density = tail
    for group, values in tail_density.items():
        offsets = np.abs(f[:, None] - order[None, :] * carrier)
        upconverted = (loglog(offsets, tail_freqs, values) * weight[None, :]).sum(axis=1)
        density[group] = density.get(group, 0.0) + upconverted / (2 * np.pi * f) ** 2
    uniform = 2 * np.pi * np.arange(64) / 64
    tail_dc = float(np.mean(fourier_fit(isf["tail"]["phase"], isf["tail"]["gamma"], ISF_HARMONICS)(uniform)))
    return density, gamma, tail_dc


# ------------------------------------------------------------------ tuning path

def network_deck(code, control):
    band2, band1, band0 = bits(code)
    return f"""
vsup vdd 0 {{vdd}}
vset vset 0 dc {control:.6f} ac 1
lchoke vset vctrl {CHOKE_H:.3e}
xlpf vctrl 0 lpf
xbias vdd 0 vdd ib_vco ib_dil ib_cml ib_ob icp_ref bias
xvco vdd 0 vctrl {band2} {band1} {band0} vco_p vco_n ib_vco vco
xlv vco_p vco_n vdd coil_vco
xdil vdd 0 vco_p vco_n vctrl {band2} {band1} {band0} dil_p dil_n dil_ct ib_dil dilfd
xld dil_p dil_n dil_ct coil_dilfd
vib_cml ib_cml 0 0.8
vib_ob ib_ob 0 0.8
vib_cp icp_ref 0 0.8
"""


def tuning_noise(runner, code, control):
    """Open-loop noise voltage at the VCO's tuning node, by source group (V^2/Hz)."""
    low, high, per_decade = NETWORK_SWEEP
    control_lines = (f"set filetype=ascii\nnoise v(xvco.vtune) vset dec {per_decade} {low:.4g} {high:.4g} 1\n"
                     "setplot noise1\nwrite noise_network.raw")
    runner.run("noise_network", network_deck(code, control), control_lines, STAGE)
    vectors = read_raw(runner.folder / "noise_network.raw")
    groups = [("xlpf.", "filter"), ("xvco.", "vco"), ("xlv.", "vco"), ("xdil.", "dilfd"), ("xld.", "dilfd"),
              ("xbias.", "bias")]
    density = {}
    for (device, _), values in generators(vectors).items():
        group = group_of(device, groups)
        density[group] = density.get(group, 0.0) + values
    return vectors["frequency"], density


# ------------------------------------------------------------------ pump

def pump_deck(control, code):
    trim1, trim0 = bits(code, 2)
    return f"""
vsup vdd 0 {{vdd}}
xbias vdd 0 vdd ib_vco ib_dil ib_cml ib_ob icp_ref bias
vib_vco ib_vco 0 0.8
vib_dil ib_dil 0 0.8
vib_cml ib_cml 0 0.8
vib_ob ib_ob 0 0.8
vup up 0 dc {{vdd}}
vdn dn 0 dc {{vdd}}
xcp vdd 0 up dn vdd {trim1} {trim0} icp_ref vctrl cp
* Vctrl held at the lock point; the sensed current is the pump's output noise
vhold vctrl 0 dc {control:.6f} ac 1
hsense sense 0 vhold 1
"""


def pump_noise(runner, control, code, single):
    """Output-current noise with both sides on and with the single side on, by device."""
    low, high, per_decade = PUMP_SWEEP
    sweep = f"noise v(sense) vhold dec {per_decade} {low:.4g} {high:.4g} 1"
    off = "vdn" if single == "up" else "vup"
    control_lines = "\n".join(["set filetype=ascii", sweep, "setplot noise1", "write noise_pump_both.raw",
                               f"alter {off} dc = 0", sweep, "setplot noise3", "write noise_pump_single.raw"])
    runner.run("noise_pump", pump_deck(control, code), control_lines, STAGE)
    states = {}
    for state in ("both", "single"):
        vectors = read_raw(runner.folder / f"noise_pump_{state}.raw")
        states[state] = (vectors["frequency"], generators(vectors))
    return states


def pump_output_density(states, f, fref, reset, offset):
    """Pump output-current density at low offsets (A^2/Hz), by source group.

    The two windows do not overlap, so thermal noise adds window by window. A device's
    flicker is slow against the reference cycle, so its two windows add coherently, which
    the cross term restores.
    """
    groups = [("xcp.", "pump"), ("xbias.", "bias")]
    duty = {"both": reset * fref, "single": abs(offset) * fref}
    density = {}
    for state, (freqs, found) in states.items():
        summed = {}
        for (device, _), values in found.items():
            group = group_of(device, groups)
            summed[group] = summed.get(group, 0.0) + values
        for group, values in summed.items():
            density[group] = density.get(group, 0.0) + gated_density(f, freqs, values, duty[state], fref)
    freqs_both, both = states["both"]
    freqs_single, single = states["single"]
    for (device, kind), values in both.items():
        if kind != "flicker" or (device, kind) not in single:
            continue
        cross = np.sqrt(loglog(f, freqs_both, values) * loglog(f, freqs_single, single[(device, kind)]))
        group = group_of(device, groups)
        density[group] = density[group] + 2 * duty["both"] * duty["single"] * cross
    return density


# ------------------------------------------------------------------ budget

def budget(runner, params, lock):
    """Jitter estimate, shares and phase-noise spectra at the lock point."""
    before = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    ratio = int(_lookup(params, "ratio", 32))
    fref = float(_lookup(lock, "fref_hz"))
    code = int(_lookup(lock, "band"))
    control = float(_lookup(lock, "vctrl_v"))
    kvco = float(_lookup(lock, "kvco_hz_per_v"))
    icp, r_ohm, c1 = (float(_lookup(lock, name)) for name in ("icp_a", "r_ohm", "c1_f"))
    trim = int(lock.get("icp_code", 2))
    reset = float(_lookup(params, "pfd_reset_s"))
    offset, offset_from = rest_offset(lock, params, trim)
    network = _network(lock)
    carrier = ratio * fref
    low, high, per_decade = GRID
    f = np.logspace(math.log10(low), math.log10(high), int(round(per_decade * math.log10(high / low))) + 1)
    loop = (icp, r_ohm, c1, network, kvco, ratio)

    # noise runs, the kick transient beside the others
    free = free_run(runner, code, control, 1 / carrier)
    waveform = free["waveform"]
    with ThreadPoolExecutor(2) as pool:
        kicked = pool.submit(vco_isf, runner, code, control, free)
        spectra, transfer = tank_noise(runner, code, control, waveform)
        tail = tail_noise(runner, code, control, waveform)
        network_freqs, tuning = tuning_noise(runner, code, control)
        pump_states = pump_noise(runner, control, trim, "up" if offset >= 0 else "dn")
        isf = kicked.result()

    # VCO, tuning path and filter, pump
    tank, gamma, tail_dc = vco_phase_noise(isf, waveform, spectra, transfer, tail, f)
    # the tuning node's noise reaches the varactors through their own gate networks
    gate_networks = np.abs(network.h_fm(f) / network.h_vco(f)) ** 2
    tuning_phase = {group: loglog(f, network_freqs, values) * gate_networks * (kvco / f) ** 2
                    for group, values in tuning.items()}
    pump_current = pump_output_density(pump_states, f, fref, reset, offset)

    # loop shaping
    vco_gain = np.abs(looptf.vco_to_output(f, *loop)) ** 2
    pump_gain = np.abs(looptf.pump_to_output(f, *loop)) ** 2
    paths = {}
    for group, values in tank.items():
        paths[group, "tank"] = values * vco_gain
    for group, values in tuning_phase.items():
        paths[group, "tuning"] = values * vco_gain
    for group, values in pump_current.items():
        paths[group, "pump"] = values * pump_gain
    shaped = {}
    for (group, path), values in paths.items():
        shaped[group] = shaped.get(group, 0.0) + values
    total = sum(shaped.values())

    # free-running VCO with its bias, tuning feed included, loop filter and DILFD left out
    vco_alone = tank["vco"] + tuning_phase.get("vco", 0.0)
    vco_free = vco_alone + tank.get("bias", 0.0) + tuning_phase.get("bias", 0.0)

    variance = {group: integrate_spectrum(f, values, *JITTER_BAND) for group, values in shaped.items()}
    whole = sum(variance.values())
    jitter = jitter_seconds(f, total, carrier)
    after = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    used = [(end.ru_utime - start.ru_utime) + (end.ru_stime - start.ru_stime) for start, end in zip(before, after)]

    def dbc(values):
        return [round(float(10 * np.log10(value / 2)), 3) for value in values]

    return {
        "jitter_ps": jitter * 1e12,
        "shares": {group: float(value / whole) for group, value in sorted(variance.items())},
        "jitter_ps_by_source": {group: math.sqrt(value) / (2 * math.pi * carrier) * 1e12
                                for group, value in sorted(variance.items())},
        "jitter_ps_by_path": {f"{group} {path}": jitter_seconds(f, values, carrier) * 1e12
                              for (group, path), values in sorted(paths.items())},
        "carrier_hz": carrier,
        "vco_pn_1mhz_dbc_hz": float(10 * np.log10(loglog(1e6, f, vco_free) / 2)),
        "vco_pn_1mhz_no_bias_dbc_hz": float(10 * np.log10(loglog(1e6, f, vco_alone) / 2)),
        "isf": {"phase_rad": isf["tank"]["phase"].tolist(), "gamma_rad_per_c": isf["tank"]["gamma"].tolist(),
                "tail_phase_rad": isf["tail"]["phase"].tolist(),
                "tail_gamma_rad_per_c": isf["tail"]["gamma"].tolist(),
                "tail_pushing_hz_per_a": tail_dc / (2 * math.pi),
                "fit_residual_s": isf["residual"], "settling_cycles": isf["settling"],
                "amplitude_v": isf["amplitude"], "period_s": isf["period"],
                "nominal_period_s": 1 / carrier,
                "placement_error_deg": float(np.degrees(isf["placement_error"])),
                "dc_over_rms": float(np.mean(gamma) / np.sqrt(np.mean(gamma ** 2)))},
        "pump": {"reset_s": reset, "offset_s": offset, "offset_from": offset_from,
                 "single_side": "up" if offset >= 0 else "dn"},
        "spectra": {"freqs_hz": f.tolist(), "total": dbc(total),
                    "sources": {group: dbc(values) for group, values in sorted(shaped.items())},
                    "vco_free": dbc(vco_free)},
        "python_cpu_s": used[0],
        "spice_cpu_s": used[1],
    }


def write_result(path, result, run):
    """The budget as JSON for the phase-noise plot, with the run that made it."""
    Path(path).write_text(json.dumps(dict(result, run=run), indent=1) + "\n")


def figure_lines(result):
    """The budget's figures other than jitter_ps, which the calling bench prints."""
    lines = [f"vco_pn_1mhz_dbc_hz = {result['vco_pn_1mhz_dbc_hz']:.2f}"]
    lines += [f"jitter_share_{group}_pct = {100 * share:.2f}" for group, share in result["shares"].items()]
    lines.append(f"noise_cpu_s = {result['spice_cpu_s'] + result['python_cpu_s']:.1f}")
    return lines
