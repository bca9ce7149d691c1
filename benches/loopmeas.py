# ---------------------------------------------------------------------------
# loopmeas.py   Waveform measurements for the loop bench
# ---------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    """A waveform or table that cannot give the figure asked of it."""


# ------------------------------------------------------------------ tables

def read_table(path, names):
    """Columns of an ngspice wrdata file written with wr_vecnames and wr_singlescale."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such table")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two rows of data")
    header = [word.lower() for word in lines[0]]
    columns = {}
    for name in names:
        if name.lower() not in header:
            raise MeasureError(f"{path}: no column {name} in {' '.join(header)}")
        columns[name] = header.index(name.lower())
    if any(len(row) != len(header) for row in lines[1:]):
        raise MeasureError(f"{path}: rows do not match the header")
    try:
        data = np.array([[float(word) for word in row] for row in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable number ({error})") from None
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: holds nan or inf")
    return {name: data[:, index] for name, index in columns.items()}


# ------------------------------------------------------------------ edges

def crossings(time, value, level, rising=True):
    """Times at which value crosses level, linearly interpolated."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.shape != value.shape or time.size < 2:
        raise MeasureError("time and value differ in length or are too short")
    above = value > level
    index = np.nonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])[0]
    t0, t1, v0, v1 = time[index], time[index + 1], value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def frequency(edges, start=0.0, least=8):
    """Mean frequency of the edges after start."""
    edges = np.asarray(edges, float)
    edges = edges[edges >= start]
    if edges.size < least:
        raise MeasureError(f"only {edges.size} edges after {start:.4g} s, {least} needed")
    return (edges.size - 1) / (edges[-1] - edges[0])


# ------------------------------------------------------------------ phase

def reference_edges(start, period, count, step_at=None, step=0.0):
    """Rising edges of a clock that moves by step from its first edge at or after step_at."""
    if period <= 0 or count < 1:
        raise MeasureError("a clock needs a positive period and at least one edge")
    edges = start + period * np.arange(count)
    if step_at is not None:
        edges = np.where(edges >= step_at, edges + step, edges)
    return edges


def phase_errors(reference, feedback):
    """fb edge minus ref edge for each ref edge, pairing each with the nearest fb edge."""
    reference, feedback = np.asarray(reference, float), np.asarray(feedback, float)
    if reference.size == 0 or feedback.size == 0:
        raise MeasureError("no ref or no fb edges")
    nearest = np.abs(feedback[None, :] - reference[:, None]).argmin(axis=1)
    return feedback[nearest] - reference


def settled_pp(errors, cycles=10):
    """Peak-to-peak of the phase error over the last cycles."""
    errors = np.asarray(errors, float)
    if errors.size < cycles:
        raise MeasureError(f"{errors.size} phase errors, {cycles} needed")
    tail = errors[-cycles:]
    return float(tail.max() - tail.min())


def step_response(reference, feedback, step_at, cycles=10):
    """Phase error after a reference step, less its mean over the cycles before the step.

    Returns the time of each ref edge from the first one at or after step_at, the error there
    less the resting value, the resting value and the peak-to-peak error over those cycles.
    """
    reference = np.asarray(reference, float)
    errors = phase_errors(reference, feedback)
    before, after = reference < step_at, reference >= step_at
    if np.count_nonzero(before) < cycles or np.count_nonzero(after) < 2:
        raise MeasureError(f"{np.count_nonzero(before)} ref edges before the step and "
                           f"{np.count_nonzero(after)} after it; {cycles} and 2 needed")
    rest = float(np.mean(errors[before][-cycles:]))
    start = reference[after][0]
    return reference[after] - start, errors[after] - rest, rest, settled_pp(errors[before], cycles)


def drift(errors, cycles=10):
    """Least-squares slope of the phase error over the last cycles, per cycle."""
    errors = np.asarray(errors, float)
    if errors.size < cycles or cycles < 3:
        raise MeasureError(f"{errors.size} phase errors, {cycles} (at least 3) needed for a drift")
    tail = errors[-cycles:]
    if not np.all(np.isfinite(tail)):
        raise MeasureError("a phase error in the drift window is not finite")
    return float(np.polyfit(np.arange(cycles), tail, 1)[0])


def at_rest(errors, limit, cycles=10, windows=2):
    """Whether the drift over each of the last windows of cycles is within limit.

    One window alone is not enough, because the phase error turns slowly at the foot of its
    first overshoot, and a window centred on the turn has almost no slope.
    """
    errors = np.asarray(errors, float)
    if limit <= 0:
        raise MeasureError("a rest needs a positive drift limit")
    if errors.size < cycles * windows:
        return False
    return all(abs(drift(errors[:errors.size - k * cycles], cycles)) <= limit for k in range(windows))


def response_difference(time_a, response_a, time_b, response_b, step, window):
    """Peak and RMS difference of two step responses over [0, window], in percent of the step.

    Response b is interpolated onto the times of response a, and both must span the window.
    """
    time_a, response_a = np.asarray(time_a, float), np.asarray(response_a, float)
    time_b, response_b = np.asarray(time_b, float), np.asarray(response_b, float)
    if step == 0 or window <= 0:
        raise MeasureError("a response difference needs a step and a window")
    for time, response in ((time_a, response_a), (time_b, response_b)):
        if time.size < 2 or time[0] > 0 or time[-1] < window or np.any(np.diff(time) <= 0):
            raise MeasureError(f"a response does not span 0 to {window:.4g} s in rising time")
        if time.shape != response.shape or not np.all(np.isfinite(response)):
            raise MeasureError("a response is not one finite value for each time")
    inside = time_a <= window
    difference = response_a[inside] - np.interp(time_a[inside], time_b, response_b)
    peak = float(np.max(np.abs(difference)))
    rms = float(np.sqrt(np.mean(difference ** 2)))
    return 100 * peak / abs(step), 100 * rms / abs(step)


def divide_ratio(oscillator, feedback, cycles=10):
    """Oscillator edges per feedback period, over cycles feedback periods."""
    oscillator, feedback = np.asarray(oscillator, float), np.asarray(feedback, float)
    if feedback.size < cycles + 1:
        raise MeasureError(f"{feedback.size} fb edges, {cycles + 1} needed")
    start, stop = feedback[0], feedback[cycles]
    inside = np.count_nonzero((oscillator >= start) & (oscillator < stop))
    if inside == 0:
        raise MeasureError("no oscillator edges between the fb edges")
    return inside / cycles


def correction_sign(lag, change, gain):
    """+1 when the Vctrl change moves the oscillator to cancel the fb lag, -1 when it does not.

    lag is fb minus ref (positive: fb late, so the oscillator must speed up), change is the
    Vctrl change over the run and gain the oscillator's df/dVctrl.
    """
    if lag == 0 or change == 0 or gain == 0 or not all(map(math.isfinite, (lag, change, gain))):
        raise MeasureError(f"no sign from lag {lag}, change {change}, gain {gain}")
    return 1 if lag * change * gain > 0 else -1


def charge_per_offset(charge, offset, cycles):
    """Charge per cycle per unit of phase offset, from the charge over a number of cycles."""
    if offset == 0 or cycles < 1 or not all(map(math.isfinite, (charge, offset))):
        raise MeasureError(f"no charge per offset from {charge} over {cycles} cycles at {offset}")
    return charge / cycles / offset


def network_charge(time, voltage, direct, branches):
    """Charge drawn since the first sample by a capacitor and series RC branches on a node.

    Each branch's capacitor follows the node by the trapezoidal rule on the samples' own steps,
    starting settled at the first sample.
    """
    time, voltage = np.asarray(time, float), np.asarray(voltage, float)
    if time.shape != voltage.shape or time.size < 2 or np.any(np.diff(time) <= 0):
        raise MeasureError("a network charge needs one voltage for each of at least two rising times")
    if not np.all(np.isfinite(voltage)):
        raise MeasureError("the node voltage is not finite")
    charge = direct * (voltage - voltage[0])
    steps = np.diff(time)
    for resistance, capacitance in branches:
        if resistance <= 0 or capacitance < 0:
            raise MeasureError(f"a branch of {resistance} ohm and {capacitance} F is not a passive RC")
        ratio = steps / (2 * resistance * capacitance)
        held = np.empty_like(voltage)
        held[0] = voltage[0]
        for k in range(1, voltage.size):
            held[k] = (held[k - 1] * (1 - ratio[k - 1]) + ratio[k - 1] * (voltage[k] + voltage[k - 1])) / (1 + ratio[k - 1])
        charge = charge + capacitance * (held - held[0])
    return charge


def loop_matrix(pump, kvco, ratio, fref, resistance, c1, direct, branches, tune_branch):
    """Linear loop from the detector to the fitted oscillator's phase, for small offsets.

    The state is the fb lag (s), then C1, Vctrl and each branch capacitor's voltage as
    deviations from lock. The pump gives pump times the lag as a fraction of a cycle, and the
    oscillator (kvco, Hz/V) is tuned by the capacitor of branch tune_branch.
    """
    if min(pump, ratio, fref, resistance, c1, direct) <= 0 or kvco == 0 or not 0 <= tune_branch < len(branches):
        raise MeasureError("a loop needs a pump, a ratio, a filter, a capacitor on Vctrl, a gain and its tuning branch")
    if any(r <= 0 or c <= 0 for r, c in branches):
        raise MeasureError("a Vctrl branch is not a passive RC")
    size = 3 + len(branches)
    matrix = np.zeros((size, size))
    matrix[0, 3 + tune_branch] = -kvco / (ratio * fref)
    matrix[1, 1], matrix[1, 2] = -1 / (resistance * c1), 1 / (resistance * c1)
    matrix[2, 0] = pump * fref / direct
    matrix[2, 1], matrix[2, 2] = 1 / (resistance * direct), -1 / (resistance * direct)
    for k, (r, c) in enumerate(branches):
        matrix[2, 2] -= 1 / (r * direct)
        matrix[2, 3 + k] = 1 / (r * direct)
        matrix[3 + k, 2], matrix[3 + k, 3 + k] = 1 / (r * c), -1 / (r * c)
    return matrix


def slow_free_start(matrix, lag):
    """Offset of C1, Vctrl and the branches from lock that, with fb lag late, leaves the loop's
    slowest pole unexcited, so that the pull-in ends at rest."""
    values, vectors = np.linalg.eig(matrix)
    if np.any(values.real >= 0):
        raise MeasureError(f"the loop has unstable poles {values[values.real >= 0]}")
    slowest = int(np.argmin(np.abs(values.real)))
    if abs(values[slowest].imag) > 1e-9 * abs(values[slowest].real):
        raise MeasureError(f"the loop's slowest pole {values[slowest]} is not a real one")
    left = np.linalg.inv(vectors)[slowest]
    return float(np.real(-left[0] * lag / np.sum(left[1:])))


# ------------------------------------------------------------------ tuning

def crossing_of_curve(controls, frequencies, target):
    """Control voltage at which a monotonic tuning curve reaches target."""
    controls, frequencies = np.asarray(controls, float), np.asarray(frequencies, float)
    order = np.argsort(controls)
    controls, frequencies = controls[order], frequencies[order]
    steps = np.diff(frequencies)
    if controls.size < 2 or not (np.all(steps > 0) or np.all(steps < 0)):
        raise MeasureError("tuning curve is not monotonic")
    if not min(frequencies) <= target <= max(frequencies):
        raise MeasureError(f"{target:.6g} Hz is outside {min(frequencies):.6g} to {max(frequencies):.6g} Hz")
    if steps[0] < 0:
        controls, frequencies = controls[::-1], frequencies[::-1]
    return float(np.interp(target, frequencies, controls))


def search_band(frequency_of, target, bits=3):
    """Binary search of the band code, as the sequencer runs it.

    A set bit adds bank capacitance, so frequency falls as the code rises. The code kept is the
    highest whose frequency is still at or above target; its neighbour above is then compared,
    and the nearer of the two is returned with both frequencies.
    """
    code, seen = 0, {}
    for bit in reversed(range(bits)):
        trial = code | 1 << bit
        seen[trial] = frequency_of(trial)
        if seen[trial] >= target:
            code = trial
    if code not in seen:
        seen[code] = frequency_of(code)
    if code + 1 < 1 << bits and seen[code] >= target:
        if code + 1 not in seen:
            seen[code + 1] = frequency_of(code + 1)
        if abs(seen[code + 1] - target) < abs(seen[code] - target):
            code = code + 1
    return code, seen


# ------------------------------------------------------------------ supply

def mean_power(time, current, supply, start, stop):
    """Mean supply power over [start, stop], from the current drawn from the supply."""
    time, current = np.asarray(time, float), np.asarray(current, float)
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2 or stop <= start:
        raise MeasureError(f"no samples between {start:.4g} and {stop:.4g} s")
    t, i = time[inside], current[inside]
    return float(supply * np.sum(0.5 * (i[1:] + i[:-1]) * np.diff(t)) / (t[-1] - t[0]))
