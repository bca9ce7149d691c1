# ---------------------------------------------------------------------------
# fits.py   Block runs that set the loop model's parameters
# ---------------------------------------------------------------------------

import math
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline
from scipy.optimize import least_squares

sys.path.insert(0, str(Path(__file__).resolve().parent))
import loopmeas as measure  # noqa: E402
import looptf  # noqa: E402
import modelparams  # noqa: E402
from spicerun import BenchError, bits  # noqa: E402

# ------------------------------------------------------------------ settings

RATIO            = 32
REF_LOW          = 150e6
REF_HIGH         = 156.25e6
WORKERS          = 2             # ngspice processes at once

GRID_POINTS      = 9             # measured tuning grid, from GRID_MARGIN to vdd - GRID_MARGIN
GRID_MARGIN      = 0.25
MODEL_POINTS     = 33            # the model's table, a spline through the measured grid
CENTRAL_POINTS   = (0, 1, 2, 6, 7, 8)
CANDIDATE_POINTS = (1, 2, 6, 7)
FIRST_TRIAL      = 4             # the band search's first band, its top bit set
SEARCH_BITS      = 3
SEARCH_COUNT     = 128           # fb2 edges over the search window when the VCO is on target
SEARCH_KEEP      = 127           # a trial band is kept from this count up
SEARCH_MARGIN    = 0.005         # the VCO at the preset against its table at vdd/2, as a share

TANK_STEP        = 4e-12         # 50 steps a VCO cycle
TANK_STOP        = 3.5e-9
TANK_FROM        = 1e-9          # frequency about 0.01% above its value at 40 ns from here
DIL_STEP         = 8e-12         # 50 steps a DILFD cycle
DIL_STOP         = 7e-9
DIVIDE_SLIP      = 0.5           # VCO cycles of DILFD phase departure that count as a slipped cycle

HOLD_STEP        = DIL_STEP      # the step of the free-running run that sets the centre
HOLD_START       = 3.5e-9        # locked at the centre until here
HOLD_RAMP        = 1e-9          # the input then moves to its offset over this time
HOLD_STOP        = 25e-9         # a marginal lock has slipped or settled 20 ns after the step
HOLD_TAIL        = 5e-9
HOLD_TRIES       = (5.0, 3.0, 1.5)
SLIP_CYCLES      = 0.2           # phase departure that ends lock, in DILFD cycles
SETTLED_CYCLES   = 0.02
CENTRE_CYCLES    = 0.05          # largest drift allowed in the 1.5 ns before the step

PUMP_SEGMENT     = 120e-9
PUMP_RAMP        = 1e-6
PUMP_SETTLE      = 100e-9
PUMP_STEP        = 2e-9
COMPLIANCE       = 0.10

GAIN_REFERENCE   = 0.5 * (REF_LOW + REF_HIGH)
GAIN_EDGE        = 100e-12       # reference source rise and fall
GAIN_START       = 1e-9          # first reference edge
GAIN_RANGE       = (50e-6, 1e-3) # charge per unit offset the pump can plausibly give

MOVING_HZ        = 4e6           # fb phase modulation, at the top of the loop's bandwidth range
MOVING_AMPLITUDE = 5e-12
MOVING_SETTLE    = 50e-9         # cycles before the fit
MOVING_PERIODS   = 1
MOVING_STEP      = 50e-12
MOVING_CENTRE    = 5e-12         # first guess of the resting fb lag
MOVING_RECENTRE  = 20e-12        # a rest further than this from its centre is run once more, centred there
# Against reltol 1e-4, 1e-3 left the gain 8% low and 3e-4 left it 3% high.
# KLU runs the deck 12% faster.
MOVING_OPTIONS   = ".options method=trap trtol=1 reltol=1e-4 klu"

REF_PERIOD       = 6.4e-9
CLOCK_STOP       = 2.3e-9        # the first reference edge, its reset pulse and the first fb2 edge
COMP_SPAN        = 0.04          # each search covers +-40 mV
COMP_HALVINGS    = 8             # 0.3 mV at the end of the search
COMP_EDGE        = 0.5e-9        # first clock edge of each run
COMP_READ        = 5e-9          # q read this long after its clock edge

DUTY_CODES       = (0, 32, 63)
DUTY_STEP        = 4e-12
DUTY_STOP        = 7e-9
DUTY_FROM        = 5e-9
DAC_MID          = 32

BIAS_EDGE        = 20e-9
BIAS_STOP        = 600e-9
BIAS_FINAL       = 100e-9        # final currents averaged over the last part of the run

NETWORK_SWEEP    = "dec 20 10k 100meg"
PASSIVE_SWEEP    = "dec 20 10k 1g"

SLICES           = ("xvco.xvar1", "xvco.xvar2", "xvco.xvar3", "xvco.xvar4")
LADDER_SLICES    = (0, 1, 2)     # slices biased from the ladder, pushed one at a time
SLICE_POINTS     = (2, 6)        # central band's grid points where each slice's gain is measured
SLICE_CURRENT    = 0.4e-6        # into both gates of one slice, 35 to 55 mV through its bias path
FM_POLES         = 3             # most poles of the FM transfer fit
FM_TOLERANCE     = 0.01


# ------------------------------------------------------------------ helpers

def corrected(frequency, step):
    """Frequency of a tank simulated by trap at a fixed step, less the method's phase error.

    Trap turns an LC tank's omega into (2/h) atan(omega h / 2), 0.13% low at 50 steps a cycle.
    """
    x = math.pi * frequency * step
    return math.tan(x) / (math.pi * step)


def read_complex(path, names):
    """Frequency and complex columns of an .ac wrdata file (each vector as real, imaginary)."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no such table")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    header = [word.lower() for word in lines[0]]
    try:
        data = np.array([[float(word) for word in row] for row in lines[1:]])
    except ValueError:
        raise BenchError(f"{path}: unreadable number") from None
    if data.ndim != 2 or data.shape[0] < 2 or data.shape[1] != len(header) or not np.all(np.isfinite(data)):
        raise BenchError(f"{path}: malformed table")
    columns = {"frequency": data[:, 0]}
    for name in names:
        if header.count(name.lower()) != 2:
            raise BenchError(f"{path}: no complex column {name}")
        index = header.index(name.lower())
        columns[name] = data[:, index] + 1j * data[:, index + 1]
    return columns


def edge_delay(inputs, outputs, span):
    """Mean time from the latest input edge to each output edge; every delay must be below span."""
    inputs, outputs = np.sort(np.asarray(inputs, float)), np.asarray(outputs, float)
    outputs = outputs[outputs > inputs[0]] if inputs.size else outputs[:0]
    if outputs.size == 0:
        raise BenchError("no output edge follows an input edge")
    latest = inputs[np.searchsorted(inputs, outputs) - 1]
    delays = outputs - latest
    if np.any(delays <= 0) or np.any(delays >= span):
        raise BenchError(f"a delay of {delays.max() * 1e12:.1f} ps is not below {span * 1e12:.1f} ps")
    return float(np.mean(delays))


def both_crossings(time, value, level):
    return np.sort(np.concatenate([measure.crossings(time, value, level, True),
                                   measure.crossings(time, value, level, False)]))


def window_mean(time, value, start, stop):
    """Time average of value between start and stop."""
    inside = (time >= start) & (time <= stop)
    t, v = time[inside], value[inside]
    if t.size < 2:
        raise BenchError("no samples to average")
    return float(np.sum(0.5 * (v[1:] + v[:-1]) * np.diff(t)) / (t[-1] - t[0]))


def levels(code, width):
    return " ".join(bits(code, width))


def grid(supply):
    return np.linspace(GRID_MARGIN, supply - GRID_MARGIN, GRID_POINTS)


def millivolts(value):
    return int(round(value * 1000))


class Pool:
    """At most WORKERS ngspice runs at once, from threads that each wait on one."""

    def __init__(self):
        self.executor = ThreadPoolExecutor(WORKERS)

    def submit(self, function, *arguments):
        return self.executor.submit(function, *arguments)


# ------------------------------------------------------------------ VCO with its loads

# Each tank starts with about the energy of its settled swing. The .ic difference drives a DC
# current through the coil's series resistance, and 50 mV across the VCO's coil is the 20 mA that
# a 0.5 V differential swing carries. A 0.2 V start put three times the swing on the VCO and took
# 3 ns and more to settle.
SOFT_START = ".ic v(vco_p)={vdd+0.025} v(vco_n)={vdd-0.025} v(dil_p)=0.93 v(dil_n)=0.87"

# At ff Newton and both kinds of gmin stepping fail on the tank's operating point, and source
# stepping then succeeds after about 3 s of a 7 s run. Elsewhere it takes as long as gmin
# stepping, so it is taken at once at every corner.
SOURCE_STEPPING = "noopiter gminsteps=0"


def tank_deck(code):
    """One band's VCO with every load. Vctrl and the current pushed into each ladder slice's
    gates are sources that the control section sets for each run."""
    band = levels(code, 3)
    pushes = "\n".join(f"ipush{k + 1}{side} {SLICES[k]}.gate_{side} 0 dc 0" for k in LADDER_SLICES for side in "pn")
    dac = levels(DAC_MID, 6)
    return f"""
vsup vdd 0 {{vdd}}
vctl vset 0 dc 0
rctl vset vctrl 1k
xbias vdd 0 vdd ib_vco ib_dil ib_cml ib_ob icp_ref bias
rpr icp_ref 0 10k
xvco vdd 0 vctrl {band} vco_p vco_n ib_vco vco
xlv vco_p vco_n vdd coil_vco
xdil vdd 0 vco_p vco_n vctrl {band} dil_p dil_n dil_ct ib_dil dilfd
xld dil_p dil_n dil_ct coil_dilfd
xcml vdd 0 dil_p dil_n cml_p cml_n ib_cml cml_div2
xc2c vdd 0 cml_p cml_n ck1g cml2cmos
xob vdd 0 vco_p vco_n {dac} out_p out_n ib_ob outbuf
cop out_p 0 50f
con out_n 0 50f
xdd 0 out_p out_n det_p det_n duty_det
{pushes}
{SOFT_START} v(cml_p)=1.6 v(cml_n)=1.4
.tran {TANK_STEP} {TANK_STOP} 0 {TANK_STEP}
.options method=trap {SOURCE_STEPPING}
"""


TANK_VECTORS = ["v(vco_p)", "v(vco_n)", "v(dil_p)", "v(dil_n)", "v(cml_p)", "v(cml_n)"]
GATE_VECTORS = ["v(xvco.vtune)"] + [f"v({name}.gate_{side})" for name in SLICES for side in "pn"]


def tank_name(code, control, pushed=None):
    return f"tank_b{code}_v{millivolts(control)}" + ("" if pushed is None else f"_s{pushed + 1}")


def tank_control(code, places):
    """One transient for each (Vctrl, pushed slice or None) in places, each written to its own table."""
    lines = []
    for control, pushed in places:
        lines.append(f"alter vctl dc = {control:.6f}")
        for k in LADDER_SLICES:
            current = -SLICE_CURRENT if k == pushed else 0.0
            lines += [f"alter ipush{k + 1}{side} dc = {current:.4e}" for side in "pn"]
        lines += ["run", f"wrdata {tank_name(code, control, pushed)}.txt {' '.join(TANK_VECTORS + GATE_VECTORS)}",
                  "destroy all"]
    return "\n".join(lines)


def tanks(runner, code, places):
    """VCO frequency, swing and first-divider delays at one band, for each (Vctrl, pushed) in
    places, and the mean voltage across each varactor slice; a pushed slice's gates take
    SLICE_CURRENT. The runs share one ngspice session, which saves each run its own netlist setup."""
    name = tank_name(code, *places[0]) + ("" if len(places) == 1 else f"_and_{len(places) - 1}")
    runner.run(name, tank_deck(code), tank_control(code, places), "tank")
    found = []
    for control, pushed in places:
        table = measure.read_table(runner.folder / f"{tank_name(code, control, pushed)}.txt",
                                   ["time"] + TANK_VECTORS + GATE_VECTORS)
        found.append(tank_figures(table, code, control))
    return found


def tank(runner, code, control, pushed=None):
    """One tank run, as tanks() gives it."""
    return tanks(runner, code, [(control, pushed)])[0]


def divide_departure(vco_edges, dil_edges, start, least=10, least_dilfd=4):
    """Spread of the DILFD's phase against half the VCO's, in VCO cycles, over one window.

    The window runs from the first to the last VCO edge after start. At each DILFD edge in it
    the VCO's phase is read from its own edges, less two cycles for every DILFD cycle. Settling
    moves the result by a fraction of a cycle, and a slipped cycle moves it by one or more.
    """
    vco_edges, dil_edges = np.asarray(vco_edges, float), np.asarray(dil_edges, float)
    if vco_edges.ndim != 1 or dil_edges.ndim != 1 or np.any(~np.isfinite(vco_edges)) \
            or np.any(~np.isfinite(dil_edges)) or np.any(np.diff(vco_edges) <= 0) or np.any(np.diff(dil_edges) <= 0):
        raise BenchError("edge times must be finite and rising")
    vco_edges = vco_edges[vco_edges >= start]
    if vco_edges.size < least:
        raise BenchError(f"only {vco_edges.size} VCO edges after {start * 1e9:.1f} ns, {least} needed")
    inside = dil_edges[(dil_edges >= vco_edges[0]) & (dil_edges <= vco_edges[-1])]
    if inside.size < least_dilfd:
        raise BenchError(f"only {inside.size} DILFD edges between the first and last VCO edge, "
                         f"{least_dilfd} needed")
    phase = np.interp(inside, vco_edges, np.arange(vco_edges.size, dtype=float))
    departure = phase - 2 * np.arange(inside.size)
    return float(np.ptp(departure))


def tank_figures(table, code, control):
    t = table["time"]
    vco = table["v(vco_p)"] - table["v(vco_n)"]
    dil = table["v(dil_p)"] - table["v(dil_n)"]
    cml = table["v(cml_p)"] - table["v(cml_n)"]
    vco_edges = measure.crossings(t, vco, 0.0)
    dil_edges = measure.crossings(t, dil, 0.0)
    raw = measure.frequency(vco_edges, start=TANK_FROM, least=10)
    departure = divide_departure(vco_edges, dil_edges, TANK_FROM)
    if departure >= DIVIDE_SLIP:
        raise BenchError(f"the DILFD does not divide by 2 at band {code}, {control:.3f} V (its phase moves "
                         f"{departure:.2f} VCO cycles against the VCO's after {TANK_FROM * 1e9:.1f} ns)")
    window = vco_edges[vco_edges >= TANK_FROM]
    start, stop = window[0], window[-1]
    inside = (t >= start) & (t <= stop)
    positive = table["v(vco_p)"][inside]
    cml_positive = table["v(cml_p)"][inside]
    dil_window = dil_edges[dil_edges >= start]
    cml_window = measure.crossings(t, cml, 0.0)
    cml_window = cml_window[cml_window >= start]
    across = []
    if GATE_VECTORS[0] in table:
        for name in SLICES:
            gate = 0.5 * (table[f"v({name}.gate_p)"] + table[f"v({name}.gate_n)"])
            across.append(window_mean(t, table[GATE_VECTORS[0]] - gate, start, stop))
    return {
        "across": np.array(across),
        "departure": departure,
        "freq": corrected(raw, TANK_STEP),
        "amplitude": 0.5 * float(positive.max() - positive.min()),
        "common": window_mean(t, 0.5 * (table["v(vco_p)"] + table["v(vco_n)"]), start, stop),
        "cml_amplitude": 0.5 * float(cml_positive.max() - cml_positive.min()),
        "cml_common": window_mean(t, table["v(cml_p)"], start, stop),
        "dil_delay": edge_delay(window, dil_window, 1 / raw),
        "cml_delay": edge_delay(both_crossings(t, dil, 0.0), cml_window, 1 / raw),
    }


# ------------------------------------------------------------------ VCO gain by varactor slice

def slice_gains(base, pushed, kvco):
    """Each slice's share of the VCO's gain, in Hz per volt across that slice.

    base is the tank run at the point, pushed holds one run for each ladder slice with current
    into its gates, and kvco is the table's slope there. A push moves the other ladder slices
    too, so the gains are solved from every slice's measured change. The slice biased from vdd
    takes the rest of kvco, since its gates move with no other slice's.
    """
    change = np.array([run["across"] - base["across"] for run in pushed])
    shift = np.array([run["freq"] - base["freq"] for run in pushed])
    own = np.abs(change[np.arange(len(LADDER_SLICES)), list(LADDER_SLICES)])
    if np.min(own) < 5e-3:
        raise BenchError("a slice push moved its own slice by less than 5 mV")
    matrix = np.vstack([change, np.ones(len(SLICES))])
    return np.linalg.solve(matrix, np.append(shift, kvco))


def slice_weights(gains, control):
    """Each slice's share of the gain at control, from the measured points, held past their ends."""
    points = sorted(gains)
    shares = np.array([np.interp(control, points, [gains[v][k] for v in points]) for k in range(len(SLICES))])
    if shares.sum() <= 0:
        raise BenchError(f"the slices' gains sum to {shares.sum() / 1e6:.1f} MHz/V at {control:.3f} V")
    return shares / shares.sum()


def with_fm(network, weights):
    """The network with its transfer to the frequency-setting voltage: the slices' transfers
    weighted by their shares of the gain."""
    network.fm = np.tensordot(weights, network.slices, axes=1)
    return network


def fit_fm(network, most=FM_POLES, tolerance=FM_TOLERANCE):
    """Poles of the FM transfer over the tuning node's: direct + sum residue / (1 + s tau), with a
    gain of 1 at DC, fitted to the measured sweep. Returns direct, [(tau, residue)] and the worst
    error relative to the measured transfer."""
    freqs, ratio = network.freqs, network.fm / network.vco
    s = 2j * np.pi * freqs

    def unpack(x):
        poles = [(math.exp(x[2 * k]), x[2 * k + 1]) for k in range(len(x) // 2)]
        return 1 - sum(residue for _, residue in poles), poles

    def model(x):
        direct, poles = unpack(x)
        return direct + sum(residue / (1 + s * tau) for tau, residue in poles)

    best = None
    for count in range(1, most + 1):
        start = []
        for k in range(count):
            start += [math.log(1 / (2 * np.pi * 5e6 * 10 ** (-k))), -0.1]

        def residual(x):
            error = model(x) / ratio - 1
            return np.concatenate([error.real, error.imag])

        result = least_squares(residual, start)
        worst = float(np.max(np.abs(model(result.x) / ratio - 1)))
        if best is None or worst < best[-1]:
            best = (*unpack(result.x), worst)
        if worst <= tolerance:
            break
    return best


# ------------------------------------------------------------------ DILFD free-running

def dilfd_deck(code, control, step, stop, injection):
    band = levels(code, 3)
    return f"""
vsup vdd 0 {{vdd}}
vctl vset 0 {control:.6f}
rctl vset vctrl 1k
xbias vdd 0 vdd ib_vco ib_dil ib_cml ib_ob icp_ref bias
rpr icp_ref 0 10k
rbv ib_vco 0 10k
rbo ib_ob 0 10k
{injection}
xdil vdd 0 inj_p inj_n vctrl {band} dil_p dil_n dil_ct ib_dil dilfd
xld dil_p dil_n dil_ct coil_dilfd
xcml vdd 0 dil_p dil_n cml_p cml_n ib_cml cml_div2
xc2c vdd 0 cml_p cml_n ck1g cml2cmos
.ic v(dil_p)=1.0 v(dil_n)=0.8 v(cml_p)=1.6 v(cml_n)=1.4
.tran {step} {stop:.6e} 0 {step}
.options method=trap
"""


def dilfd_free(runner, code, control):
    """Free-running DILFD frequency, its injection held at the VCO tank's rest level."""
    name = f"dilfd_b{code}_v{millivolts(control)}"
    quiet = "vinjp inj_p 0 {vdd}\nvinjn inj_n 0 {vdd}"
    runner.run(name, dilfd_deck(code, control, DIL_STEP, DIL_STOP, quiet),
               f"run\nwrdata {name}.txt v(dil_p) v(dil_n)", "dilfd")
    table = measure.read_table(runner.folder / f"{name}.txt", ["time", "v(dil_p)", "v(dil_n)"])
    edges = measure.crossings(table["time"], table["v(dil_p)"] - table["v(dil_n)"], 0.0)
    return corrected(measure.frequency(edges, start=TANK_FROM, least=6), DIL_STEP)


# ------------------------------------------------------------------ DILFD locking range

def step_phase(centre, offset):
    """Input phase in cycles as an ngspice expression: centre, then a 1 ns frequency ramp to
    centre * (1 + offset), phase-continuous, so the divider is taken from lock to the offset."""
    rate = centre * offset / HOLD_RAMP
    start, end = HOLD_START, HOLD_START + HOLD_RAMP
    return (f"({centre:.9e}*time + {0.5 * rate:.9e}*((time-{start:.4e})*(time-{start:.4e})*u(time-{start:.4e})"
            f" - (time-{end:.4e})*(time-{end:.4e})*u(time-{end:.4e})))")


def held_lock(edges, centre, offset):
    """True when the DILFD's phase, less half the input's, stays bounded and settles after the step.

    Before the step it must be locked at the centre; after it, the departure must stay within
    SLIP_CYCLES of its value at the centre and move less than SETTLED_CYCLES over the last
    HOLD_TAIL of the run.
    """
    edges = np.asarray(edges, float)
    rate = centre * offset / HOLD_RAMP
    start, end = HOLD_START, HOLD_START + HOLD_RAMP
    phase = (centre * edges + 0.5 * rate * (np.clip(edges - start, 0, None) ** 2
                                            - np.clip(edges - end, 0, None) ** 2))
    departure = np.arange(edges.size) - 0.5 * phase
    before = (edges > start - 1.5e-9) & (edges <= start)
    tail = edges >= edges[-1] - HOLD_TAIL
    if np.count_nonzero(before) < 3 or np.count_nonzero(tail) < 3:
        raise BenchError("too few DILFD edges before the step or at the end of the hold")
    if np.ptp(departure[before]) > CENTRE_CYCLES:
        raise BenchError("the DILFD is not locked at the centre of its range")
    moved = np.abs(departure[edges > start] - np.median(departure[before]))
    return bool(moved.max() < SLIP_CYCLES and np.ptp(departure[tail]) < SETTLED_CYCLES)


def dilfd_hold(runner, code, control, centre, amplitude, common, offset):
    """Whether the DILFD, locked at the centre, holds lock when its input moves by offset."""
    phase = step_phase(centre, offset)
    drive = (f"binjp inj_p 0 v={common:.6f} + {amplitude:.6f}*sin(2*pi*{phase})\n"
             f"binjn inj_n 0 v={common:.6f} - {amplitude:.6f}*sin(2*pi*{phase})")
    name = f"hold_{'up' if offset > 0 else 'down'}_{abs(offset) * 100:.1f}".replace(".", "p")
    runner.run(name, dilfd_deck(code, control, HOLD_STEP, HOLD_STOP, drive),
               f"run\nwrdata {name}.txt v(dil_p) v(dil_n)", "lock")
    table = measure.read_table(runner.folder / f"{name}.txt", ["time", "v(dil_p)", "v(dil_n)"])
    edges = measure.crossings(table["time"], table["v(dil_p)"] - table["v(dil_n)"], 0.0)
    return held_lock(edges, centre, offset)


def dilfd_lock(runner, code, control, centre, amplitude, common, side):
    """Locking range on one side, in percent of the input: the largest of HOLD_TRIES that holds,
    tried from the largest down. It is a lower bound of the range, not its edge."""
    for percent in HOLD_TRIES:
        if dilfd_hold(runner, code, control, centre, amplitude, common, side * percent / 100):
            return percent
    raise BenchError(f"the DILFD does not hold lock {'above' if side > 0 else 'below'} its centre even at "
                     f"{HOLD_TRIES[-1]}% (band {code}, {control:.3f} V)")


# ------------------------------------------------------------------ charge pump

def pwl(points):
    """PWL source text from (time, level) steps, each step taking 1 ns from the level before."""
    text, level = ["0", points[0][1]], points[0][1]
    for time, value in points[1:]:
        if value != level:
            text += [f"{time:.6e}", level, f"{time + 1e-9:.6e}", value]
            level = value
    return "pwl(" + " ".join(str(item) for item in text) + ")"


def pump_plan(supply):
    """Static segments at vdd/2 for every trim code, then Vctrl ramps at code 2.

    Returns the segment list [(state, code, start, stop)] and the ramps [(state, start, stop)].
    """
    segments, ramps, time = [], [], 0.0
    for code in range(4):
        for state in ("off", "up", "dn"):
            segments.append((state, code, time, time + PUMP_SEGMENT))
            time += PUMP_SEGMENT
    for state in ("off", "up", "dn"):
        ramps.append((state, time + PUMP_SETTLE, time + PUMP_SETTLE + PUMP_RAMP))
        time += PUMP_SETTLE + PUMP_RAMP
    return segments, ramps, time


def pump_deck(supply):
    segments, ramps, stop = pump_plan(supply)
    up, down, bit1, bit0, out = [(0.0, "0")], [(0.0, "0")], [(0.0, "0")], [(0.0, "0")], [(0.0, f"{supply / 2:.6f}")]
    for state, code, start, _ in segments:
        up.append((start, "{vdd}" if state == "up" else "0"))
        down.append((start, "{vdd}" if state == "dn" else "0"))
        bit1.append((start, "{vdd}" if code & 2 else "0"))
        bit0.append((start, "{vdd}" if code & 1 else "0"))
    ramp_points = ["0", f"{supply / 2:.6f}"]
    for state, start, finish in ramps:
        up.append((start - PUMP_SETTLE, "{vdd}" if state == "up" else "0"))
        down.append((start - PUMP_SETTLE, "{vdd}" if state == "dn" else "0"))
        bit1.append((start - PUMP_SETTLE, "{vdd}"))
        bit0.append((start - PUMP_SETTLE, "0"))
        ramp_points += [f"{start - PUMP_SETTLE:.6e}", f"{supply / 2:.6f}", f"{start - PUMP_SETTLE + 10e-9:.6e}", "0",
                        f"{start:.6e}", "0", f"{finish:.6e}", f"{supply:.6f}"]
    return f"""
vsup vdd 0 {{vdd}}
xbias vdd 0 vdd ib_vco ib_dil ib_cml ib_ob icp_ref bias
rbv ib_vco 0 10k
rbd ib_dil 0 10k
rbc ib_cml 0 10k
rbo ib_ob 0 10k
vup up_s 0 {pwl(up)}
rup up_s up 1k
vdn dn_s 0 {pwl(down)}
rdn dn_s dn 1k
vi1 i1_s 0 {pwl(bit1)}
ri1 i1_s icp1 1k
vi0 i0_s 0 {pwl(bit0)}
ri0 i0_s icp0 1k
ven en_s 0 {{vdd}}
ren en_s pump_en 1k
vout vctrl 0 pwl({' '.join(ramp_points)})
xcp vdd 0 up dn pump_en icp1 icp0 icp_ref vctrl cp
.tran {PUMP_STEP} {stop:.6e} 0 {PUMP_STEP}
.options method=trap
"""


def pump(runner, supply):
    """Up and down currents at vdd/2 for each trim code, and the compliance edges at code 2."""
    runner.run("pump", pump_deck(supply), "run\nwrdata pump.txt v(vctrl) i(vout)", "pump")
    table = measure.read_table(runner.folder / "pump.txt", ["time", "v(vctrl)", "i(vout)"])
    return pump_figures(table, supply)


def pump_figures(table, supply):
    t, current, control = table["time"], table["i(vout)"], table["v(vctrl)"]
    segments, ramps, _ = pump_plan(supply)
    static = {}
    for state, code, start, stop in segments:
        static[state, code] = window_mean(t, current, stop - 0.35 * PUMP_SEGMENT, stop - 2e-9)
    icp_up = [static["up", code] - static["off", code] for code in range(4)]
    icp_dn = [static["off", code] - static["dn", code] for code in range(4)]
    if min(icp_up) <= 0 or min(icp_dn) <= 0:
        raise BenchError(f"pump current of the wrong sign: up {icp_up}, dn {icp_dn} A")

    # ramps: each state's current at the same Vctrl, less the current with both switches open
    sweep = np.arange(0.0, supply + 1e-9, 0.005)
    sampled = {}
    for state, start, stop in ramps:
        inside = (t >= start + 0.02 * PUMP_RAMP) & (t <= stop)
        sampled[state] = np.interp(sweep, control[inside], current[inside], left=np.nan, right=np.nan)
    up = sampled["up"] - sampled["off"]
    down = sampled["off"] - sampled["dn"]
    middle = int(np.argmin(np.abs(sweep - supply / 2)))
    inside = (np.abs(up / up[middle] - 1) <= COMPLIANCE) & (np.abs(down / down[middle] - 1) <= COMPLIANCE)
    if not inside[middle]:
        raise BenchError("the pump current at vdd/2 is not valid on its ramp")
    low = middle
    while low > 0 and inside[low - 1]:
        low -= 1
    high = middle
    while high < sweep.size - 1 and inside[high + 1]:
        high += 1
    if low == 0 or high == sweep.size - 1 or np.isnan(up[low - 1]) or np.isnan(up[high + 1]):
        raise BenchError("a pump compliance edge lies outside the ramp")
    return {"icp_up": icp_up, "icp_dn": icp_dn, "low": float(sweep[low]), "high": float(sweep[high])}


# ------------------------------------------------------------------ pump gain with fb's phase moving

def fb_chain(fb_in):
    """fb as div4's output stage drives it, from a squared sine, with div2 and the wire on it."""
    return f"""
xsq1p sq1 {fb_in} vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xsq1n sq1 {fb_in} 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsq2p sq2 sq1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xsq2n sq2 sq1 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xfbp fb sq2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xfbn fb sq2 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
cwfb fb 0 10f
xdivfb vdd 0 fb vdd fb2 div2
"""


def gain_delays_deck():
    period = 1 / GAIN_REFERENCE
    return f"""
vsup vdd 0 {{vdd}}
vref refsrc 0 pulse(0 {{vdd}} {GAIN_START:.4e} {GAIN_EDGE:.3e} {GAIN_EDGE:.3e} {period / 2 - GAIN_EDGE:.6e} {period:.6e})
rref refsrc ref_clk 50
xrefbuf vdd 0 ref_clk ref refbuf
bfb fbsine 0 v = {{vdd}} * 0.5 * (1 - sin(2 * pi * {GAIN_REFERENCE:.6e} * time))
{fb_chain("fbsine")}
xpfd vdd 0 ref fb up dn pfd
cup up 0 10f
cdn dn 0 10f
.tran 2p {GAIN_START + 2.2 * period:.6e} 0 2p
.options method=trap
"""


def gain_delays(runner, supply):
    """Receiver delay on ref from its source's rising edge, and fb chain delay from its sine's falling
    mid-crossing (the chain inverts three times), both on the second cycle."""
    runner.run("gain_delays", gain_delays_deck(), "run\nwrdata gain_delays.txt v(refsrc) v(ref) v(fbsine) v(fb)", "pump")
    table = measure.read_table(runner.folder / "gain_delays.txt", ["time", "v(refsrc)", "v(ref)", "v(fbsine)", "v(fb)"])
    return delay_pair(table, supply, 1 / GAIN_REFERENCE)


def delay_pair(table, supply, period):
    t, half, delays = table["time"], supply / 2, []
    for source, out, rising in (("v(refsrc)", "v(ref)", True), ("v(fbsine)", "v(fb)", False)):
        into = measure.crossings(t, table[source], half, rising)
        outof = measure.crossings(t, table[out], half)
        into = into[into > period]
        if into.size == 0:
            raise BenchError(f"{source} has no edge on its second cycle")
        after = outof[outof > into[0]]
        if after.size == 0 or after[0] - into[0] > period / 2:
            raise BenchError(f"{out} does not follow {source} within half a cycle")
        delays.append(float(after[0] - into[0]))
    return delays


def moving_deck(supply, level, delays, network, centre):
    """PFD and pump into Vctrl as the loop has it, with fb's phase moving MOVING_AMPLITUDE about
    centre at MOVING_HZ. The filter is the transistor-level one, and every other load on Vctrl
    is the fit of network.without_pump. Vctrl's DC level is set through 1 Gohm."""
    period = 1 / GAIN_REFERENCE
    ref_delay, fb_delay = delays
    # fb's sine falls through mid-supply where its phase is a whole number of cycles
    phase = ((GAIN_START + GAIN_EDGE / 2 + ref_delay + centre - fb_delay) * GAIN_REFERENCE) % 1
    swing = MOVING_AMPLITUDE * GAIN_REFERENCE
    direct, branches, *_ = fit_network(network.without_pump)
    loads = [f"cnet vctrl 0 {direct:.6e}"]
    starts = [f"v({node})={level:.6f}" for node in ("vctrl", "xlpf.rc", "xlpf.r1")]
    for index, (resistance, capacitance) in enumerate(branches, 1):
        loads += [f"rnet{index} vctrl net{index} {resistance:.6e}", f"cnet{index} net{index} 0 {capacitance:.6e}"]
        starts.append(f"v(net{index})={level:.6f}")
    loads, starts = "\n".join(loads), " ".join(starts)
    stop = MOVING_SETTLE + GAIN_START + MOVING_PERIODS / MOVING_HZ
    return f"""
vsup vdd 0 {{vdd}}
vref refsrc 0 pulse(0 {{vdd}} {GAIN_START:.4e} {GAIN_EDGE:.3e} {GAIN_EDGE:.3e} {period / 2 - GAIN_EDGE:.6e} {period:.6e})
rref refsrc ref_clk 50
xrefbuf vdd 0 ref_clk ref refbuf
bphase phase 0 v = {phase:.9f} + {swing:.9e} * sin(2 * pi * {MOVING_HZ:.6e} * time)
bfb fbsine 0 v = {{vdd}} * 0.5 * (1 - sin(2 * pi * ({GAIN_REFERENCE:.6e} * time - v(phase))))
{fb_chain("fbsine")}
xbias vdd 0 vdd ib_vco ib_dil ib_cml ib_ob icp_ref bias
rbv ib_vco 0 10k
rbd ib_dil 0 10k
rbc ib_cml 0 10k
rbo ib_ob 0 10k
xpfd vdd 0 ref fb up dn pfd
xcp vdd 0 up dn vdd vdd 0 icp_ref vcp cp
vpump vcp vctrl 0

* Vctrl node as the loop has it, its level set through 1 Gohm
xlpf vctrl 0 lpf
{loads}
vlevel level 0 {level:.6f}
rlevel level vctrl 1g
.ic {starts}
.tran {MOVING_STEP} {stop:.6e} 0 {MOVING_STEP}
{MOVING_OPTIONS}
"""


def moving_gain(runner, supply, level, delays, network, centre=MOVING_CENTRE, name="moving"):
    """Detector and pump gain at trim code 2 with fb's phase moving about centre, on a Vctrl node
    at level built from network. A run that rests further than MOVING_RECENTRE from its centre
    is run once more, centred at that rest. Returns {"level", "centre", "rest", "gain",
    "phase_deg", "charge_error", "cycles"}."""
    name = f"{name}_{millivolts(level)}"
    found = moving_run(runner, supply, level, delays, network, centre, name)
    if abs(found["rest"] - centre) > MOVING_RECENTRE:
        print(f"{name}: rest at {found['rest'] * 1e12:.2f} ps, centre at {centre * 1e12:.2f} ps; "
              f"run again centred at its rest")
        found = moving_run(runner, supply, level, delays, network, found["rest"], f"{name}_recentred")
        if abs(found["rest"] - found["centre"]) > MOVING_RECENTRE:
            print(f"{name}_recentred: rest at {found['rest'] * 1e12:.2f} ps, centre at "
                  f"{found['centre'] * 1e12:.2f} ps")
            raise BenchError(f"at {level:.3f} V the detector and pump rest {found['rest'] * 1e12:.2f} ps, more than "
                             f"{MOVING_RECENTRE * 1e12:.0f} ps from the centre of the recentred run")
    return found


def moving_run(runner, supply, level, delays, network, centre, name):
    runner.run(name, moving_deck(supply, level, delays, network, centre),
               f"run\nwrdata {name}.txt v(ref) v(fb) i(vpump)", "moving")
    table = measure.read_table(runner.folder / f"{name}.txt", ["time", "v(ref)", "v(fb)", "i(vpump)"])
    found = moving_fit(*moving_cycles(table, supply))
    found.update(level=float(level), centre=float(centre))
    return found


def moving_cycles(table, supply, period=1 / GAIN_REFERENCE, settle=MOVING_SETTLE):
    """Each whole cycle after settle, from a quarter cycle before its ref edge: the ref edge's
    time, fb's lag behind it at the detector's inputs, and the pump's charge into Vctrl."""
    t, current = table["time"], table["i(vpump)"]
    ref = measure.crossings(t, table["v(ref)"], supply / 2)
    fb = measure.crossings(t, table["v(fb)"], supply / 2)
    times, lags, charges = [], [], []
    for edge in ref:
        start, stop = edge - 0.25 * period, edge + 0.75 * period
        if start < settle or stop > t[-1]:
            continue
        inside = (t >= start) & (t <= stop)
        lagging = fb[(fb > start) & (fb < stop)]
        if lagging.size != 1:
            raise BenchError(f"the cycle of the ref edge at {edge * 1e9:.3f} ns holds {lagging.size} fb edges, "
                             f"one expected")
        times.append(float(edge))
        lags.append(float(lagging[0] - edge))
        charges.append(float(np.trapezoid(current[inside], t[inside])))
    return np.array(times), np.array(lags), np.array(charges)


def moving_fit(times, lags, charges, hz=MOVING_HZ):
    """Gain from the charge's and the lag's phasors at hz, each fitted with an offset and a
    linear drift. The rest is the lag at which the mean charge would be zero."""
    times, lags, charges = (np.asarray(values, float) for values in (times, lags, charges))
    least = int(0.9 * MOVING_PERIODS * GAIN_REFERENCE / hz)
    if times.size < least:
        raise BenchError(f"only {times.size} cycles after the settling time, {least} needed")
    omega = 2 * np.pi * hz
    basis = np.column_stack([np.ones_like(times), np.cos(omega * times), np.sin(omega * times),
                             times - times.mean()])
    charge_fit = np.linalg.lstsq(basis, charges, rcond=None)[0]
    lag_fit = np.linalg.lstsq(basis, lags, rcond=None)[0]
    charge = charge_fit[1] - 1j * charge_fit[2]
    lag = lag_fit[1] - 1j * lag_fit[2]
    if abs(lag) == 0:
        raise BenchError("fb's lag does not move")
    gain = charge / lag
    if not GAIN_RANGE[0] < abs(gain) < GAIN_RANGE[1] or gain.real <= 0:
        raise BenchError(f"the pump gives {abs(gain) * 1e6:.1f} uA at {np.degrees(np.angle(gain)):.1f} degrees of "
                         f"charge per unit lag, outside {GAIN_RANGE[0] * 1e6:.0f} to {GAIN_RANGE[1] * 1e6:.0f} uA "
                         f"in phase")
    residual = charges - basis @ charge_fit
    return {
        "rest": float(lag_fit[0] - charge_fit[0] / gain.real),
        "gain": float(abs(gain)),
        "phase_deg": float(np.degrees(np.angle(gain))),
        "charge_error": float(np.sqrt(np.mean(residual ** 2))),
        "cycles": int(times.size),
    }


def gain_at(found, control):
    """Detector and pump gain at a Vctrl, linear between the measured levels and held beyond them."""
    if not found:
        raise BenchError("no detector and pump gain has been measured")
    ordered = sorted(found, key=lambda item: item["level"])
    return float(np.interp(control, [item["level"] for item in ordered], [item["gain"] for item in ordered]))


# ------------------------------------------------------------------ clock path and detector

def clock_deck(cml_hz, cml_amplitude, cml_common):
    edge = 100e-12
    return f"""
vsup vdd 0 {{vdd}}
vrst rst_s 0 pwl(0 0 0.5n 0 0.53n {{vdd}})
rrst rst_s rst_n 1k

* reference into the receiver, and a second receiver from the same source for fb
vref src 0 pulse(0 {{vdd}} 0.8n {edge} {edge} {REF_PERIOD / 2 - edge:.6e} {REF_PERIOD:.6e})
rref src ref_clk 50
rfbs src fb_clk 50
xrb vdd 0 ref_clk ref refbuf
xrbf vdd 0 fb_clk fb_in refbuf
xdr vdd 0 ref rst_n clk_logic div2
xdf vdd 0 fb_in rst_n fb2_in div2
xpfd vdd 0 ref fb_in up dn pfd

* pump as the detector's load, trim code 2, Vctrl held at vdd/2
xbias vdd 0 vdd ib_vco ib_dil ib_cml ib_ob icp_ref bias
rbv ib_vco 0 10k
rbd ib_dil 0 10k
rbc ib_cml 0 10k
rbo ib_ob 0 10k
xcp vdd 0 up dn vdd vdd 0 icp_ref vctrl cp
vct vctrl 0 {{vdd/2}}

* CML divider output at its measured swing into the converter and the CMOS chain
vcp cml_p 0 sin({cml_common:.6f} {cml_amplitude:.6f} {cml_hz:.6e} 0 0 0)
vcn cml_n 0 sin({cml_common:.6f} {cml_amplitude:.6f} {cml_hz:.6e} 0 0 180)
xc2c vdd 0 cml_p cml_n ck1g cml2cmos
xtspc vdd 0 ck1g ck600m tspc_div2
xdiv4 vdd 0 ck600m rst_n fb div4
xdivfb vdd 0 fb rst_n fb2 div2
xpfdl vdd 0 0 fb upl dnl pfd
cupl upl 0 10f
cdnl dnl 0 10f
.tran 2p {CLOCK_STOP:.4e} 0 10p
.options method=trap
"""


CLOCK_VECTORS = ["v(src)", "v(ref)", "v(fb_in)", "v(clk_logic)", "v(up)", "v(dn)", "v(cml_p)", "v(cml_n)",
                 "v(ck1g)", "v(ck600m)", "v(fb)", "v(fb2)"]


def clocks(runner, supply, cml_hz, cml_amplitude, cml_common):
    """Receiver, divide-by-2 and CMOS chain delays, and the detector's reset pulse."""
    runner.run("clocks", clock_deck(cml_hz, cml_amplitude, cml_common),
               f"run\nwrdata clocks.txt {' '.join(CLOCK_VECTORS)}", "clocks")
    table = measure.read_table(runner.folder / "clocks.txt", ["time"] + CLOCK_VECTORS)
    return clock_figures(table, supply, cml_hz)


def clock_figures(table, supply, cml_hz):
    t, half = table["time"], supply / 2

    def rising(name):
        return measure.crossings(t, table[f"v({name})"], half, True)

    def falling(name):
        return measure.crossings(t, table[f"v({name})"], half, False)

    source, ref = rising("src"), rising("ref")
    if source.size == 0 or ref.size == 0:
        raise BenchError("the reference receiver did not switch")

    # reset pulse: up and dn widths where ref and fb arrive together
    widths = []
    for name in ("up", "dn"):
        starts, ends = rising(name), falling(name)
        ends = ends[ends > starts[0]] if starts.size else ends[:0]
        if starts.size == 0 or ends.size == 0:
            raise BenchError(f"no {name} pulse at the reference edge")
        widths.append(float(ends[0] - starts[0]))
    cml = table["v(cml_p)"] - table["v(cml_n)"]
    cml_edges = both_crossings(t, cml, 0.0)
    return {
        "ref_delay": edge_delay(source, ref, REF_PERIOD / 2),
        "clk_delay": edge_delay(both_crossings(t, table["v(ref)"], half), rising("clk_logic"), REF_PERIOD / 2),
        "pfd_reset": float(np.mean(widths)),
        "c2c_delay": edge_delay(cml_edges, rising("ck1g"), 0.5 / cml_hz),
        "tspc_delay": edge_delay(both_crossings(t, table["v(ck1g)"], half), rising("ck600m"), 0.5 / cml_hz),
        "div4_delay": edge_delay(both_crossings(t, table["v(ck600m)"], half), rising("fb"), 1 / cml_hz),
        "fb2_delay": edge_delay(both_crossings(t, table["v(fb)"], half), rising("fb2"), 4 / cml_hz),
    }


# ------------------------------------------------------------------ comparators

def comparator_plan(supply, duty_common):
    """(name, cell, chop, centre, differential) of each comparator searched."""
    return [("hi", "comp", 0, 0.75 * supply, False),
            ("lo", "comp_lo", 0, 0.25 * supply, False),
            ("direct", "comp", 0, duty_common, True),
            ("chopped", "comp", 1, duty_common, True)]


def comparator_deck(supply, duty_common):
    """Window comparators on the preset block's references and the duty comparator behind the
    duty detector, each deciding once from rest.

    Every input is a DC source that the control section moves between runs.
    """
    lines = ["vsup vdd 0 {vdd}",
             f"vwin win_s 0 pwl(0 0 {COMP_EDGE - 15e-12:.6e} 0 {COMP_EDGE + 15e-12:.6e} {{vdd}})",
             "vpv pv 0 {vdd/2}",
             "xpre vdd 0 0 pv vref_lo vref_hi vpreset"]
    for name, cell, chop, centre, differential in comparator_plan(supply, duty_common):
        if differential:
            lines += [f"v{name}p {name}_ps 0 {centre:.6f}", f"v{name}n {name}_ns 0 {centre:.6f}",
                      f"xdd{name} 0 {name}_ps {name}_ns {name}_p {name}_n duty_det",
                      f"rclk{name} win_s clk_{name} 300"]
            negative = f"{name}_n"
        else:
            lines += [f"v{name} {name}_s 0 {centre:.6f}", f"r{name} {name}_s {name}_p 1k",
                      f"rclk{name} win_s clk_{name} 300"]
            negative = f"vref_{name}"
        lines += [f"x{name} vdd 0 {name}_p {negative} clk_{name} {'vdd' if chop else '0'} q_{name} {cell}",
                  f"cq{name} q_{name} 0 2f"]
    lines.append(".options method=trap")
    return "\n".join(lines) + "\n", COMP_EDGE + COMP_READ + 0.3e-9


def comparator_control(supply, duty_common, stop):
    """Two runs at the ends of each range, then a bisection of every comparator at once."""
    plan = comparator_plan(supply, duty_common)
    lines = []

    def apply(name, centre, differential, value):
        if differential:
            return [f"let common = {centre:.6f}",
                    f"let level = common + 0.5*{value}", f"alter v{name}p dc = $&level",
                    f"let level = common - 0.5*{value}", f"alter v{name}n dc = $&level"]
        return [f"let level = {centre:.6f} + {value}", f"alter v{name} dc = $&level"]

    def decide(name, differential, into):
        at = COMP_EDGE + COMP_READ
        return [f"let q = -1", f"meas tran q find v(q_{name}) at={at:.6e}",
                f"let decided = q gt {supply / 2:.4f}", f"set {into}_{name} = $&decided"]

    for end, value in (("low", -COMP_SPAN), ("high", COMP_SPAN)):
        for name, _, _, centre, differential in plan:
            lines += apply(name, centre, differential, f"{value:.6f}")
        lines += [f"tran 5p {stop:.6e} 0 50p",
                  f"wrdata comparators_{end}.txt " + " ".join(f"v(q_{name}) v(clk_{name})" for name, *_ in plan)]
        for name, _, _, _, differential in plan:
            lines += decide(name, differential, end)
        lines += ["setplot const", "destroy all"]
    for name, *_ in plan:
        lines += [f"set a_{name} = {-COMP_SPAN:.6f}", f"set b_{name} = {COMP_SPAN:.6f}"]
    lines += ["let halving = 0", f"while halving < {COMP_HALVINGS}"]
    for name, _, _, centre, differential in plan:
        lines += [f"let middle = 0.5*($a_{name} + $b_{name})", f"set m_{name} = $&middle"]
        lines += apply(name, centre, differential, f"$m_{name}")
    lines.append(f"tran 5p {stop:.6e} 0 50p")
    for name, _, _, _, differential in plan:
        lines += decide(name, differential, "mid")
        lines += [f"if $mid_{name} = $low_{name}", f"set a_{name} = $m_{name}", "else",
                  f"set b_{name} = $m_{name}", "end"]
    lines += ["setplot const", "destroy all", "let halving = halving + 1", "end"]
    for name, *_ in plan:
        lines += [f"let trip = 0.5*($a_{name} + $b_{name})",
                  f"echo search {name} $low_{name} $high_{name} $&trip"]
    return "\n".join(lines)


def comparators(runner, supply, duty_common):
    """Trip points, signs and decision delay of the window comparators; duty comparator offset."""
    body, stop = comparator_deck(supply, duty_common)
    log = runner.run("comparators", body, comparator_control(supply, duty_common, stop), "comparators")
    plan = comparator_plan(supply, duty_common)
    searched = {}
    for line in log.splitlines():
        fields = line.split()
        if len(fields) == 5 and fields[0] == "search":
            searched[fields[1]] = (int(float(fields[2])), int(float(fields[3])), float(fields[4]))
    if sorted(searched) != sorted(name for name, *_ in plan):
        raise BenchError(f"the comparator search printed {sorted(searched)}")
    names = [f"v(q_{name})" for name, *_ in plan] + [f"v(clk_{name})" for name, *_ in plan]
    tables = {end: measure.read_table(runner.folder / f"comparators_{end}.txt", ["time"] + names)
              for end in ("low", "high")}
    return comparator_figures(searched, tables, plan, supply)


def comparator_figures(searched, tables, plan, supply):
    found = {}
    for name, _, _, centre, differential in plan:
        low, high, trip = searched[name]
        if low == high:
            raise BenchError(f"comparator {name} gives {high} at both ends of +-{COMP_SPAN * 1e3:.0f} mV")
        sign = 1 if high else -1

        found[name] = (trip if differential else centre + trip, sign, None)
        if name == "chopped":
            continue

        # clock to q, from each end run in which q switches after the clock edge; the latch's
        # state at the operating point is arbitrary, so q may already sit at the decision
        delays = []
        for table in tables.values():
            t = table["time"]
            clock = measure.crossings(t, table[f"v(clk_{name})"], supply / 2, True)
            if clock.size == 0:
                raise BenchError(f"comparator {name}: no clock edge")
            switched = both_crossings(t, table[f"v(q_{name})"], supply / 2)
            switched = switched[switched > clock[0]]
            if switched.size:
                delays.append(float(switched[0] - clock[0]))
        if not delays:
            raise BenchError(f"comparator {name}: q did not switch after its clock in either end run")
        found[name] = (found[name][0], sign, float(np.mean(delays)))

    if found["direct"][1] != 1:
        raise BenchError("the duty comparator's q falls as det_p - det_n rises, which the model cannot take")
    return {
        "hi_trip": found["hi"][0], "hi_sign": found["hi"][1],
        "lo_trip": found["lo"][0], "lo_sign": found["lo"][1],
        "delay": float(np.mean([found[name][2] for name in ("hi", "lo")])),
        "duty_delay": found["direct"][2],
        "duty_offset": 0.5 * (found["chopped"][0] - found["direct"][0]),
        "chop_invert": 1 if found["chopped"][1] == 1 else 0,
    }


# ------------------------------------------------------------------ duty path

def duty_deck(vco_hz, amplitude, common):
    """One output buffer, bias block and duty detector for each DAC code, all driven by a
    differential sine at the VCO tank's measured frequency, swing and level. The comparator's
    gates load the detector with no DC current, so they are left out here."""
    lines = ["vsup vdd 0 {vdd}",
             f"vsp tank_p 0 sin({common:.6f} {amplitude:.6f} {vco_hz:.6e} 0 0 0)",
             f"vsn tank_n 0 sin({common:.6f} {amplitude:.6f} {vco_hz:.6e} 0 0 180)",
             "rhi vdd one 1k", "rlo zero 0 1k"]
    for code in DUTY_CODES:
        dac = " ".join("one" if code >> bit & 1 else "zero" for bit in reversed(range(6)))
        lines += [f"xbias{code} vdd 0 vdd ibv{code} ibd{code} ibc{code} ibo{code} icp{code} bias",
                  f"rbv{code} ibv{code} 0 10k", f"rbd{code} ibd{code} 0 10k", f"rbc{code} ibc{code} 0 10k",
                  f"rbp{code} icp{code} 0 10k",
                  f"xob{code} vdd 0 tank_p tank_n {dac} op{code} on{code} ibo{code} outbuf",
                  f"cop{code} op{code} 0 50f", f"con{code} on{code} 0 50f",
                  f"xdd{code} 0 op{code} on{code} dp{code} dn{code} duty_det"]
    lines += [f".tran {DUTY_STEP} {DUTY_STOP:.4e} 0 {DUTY_STEP}", ".options method=trap"]
    return "\n".join(lines) + "\n"


def duty(runner, vco_hz, amplitude, common):
    """Output duty at a few DAC codes, the detector's difference per percent and its level."""
    vectors = [f"v(op{code}) v(on{code})" for code in DUTY_CODES]
    runner.run("duty", duty_deck(vco_hz, amplitude, common), f"run\nwrdata duty.txt {' '.join(vectors)}", "duty")
    names = [name for pair in vectors for name in pair.split()]
    table = measure.read_table(runner.folder / "duty.txt", ["time"] + names)
    return duty_figures(table)


def duty_figures(table):
    """The detector settles on the mean of each output (its resistors carry no DC current), so
    its difference is taken as the mean of out_p - out_n over whole cycles."""
    t = table["time"]
    measured, difference, common = [], [], []
    for code in DUTY_CODES:
        signal = table[f"v(op{code})"] - table[f"v(on{code})"]
        rises = measure.crossings(t, signal, 0.0, True)
        falls = measure.crossings(t, signal, 0.0, False)
        rises = rises[rises >= DUTY_FROM]
        if rises.size < 4:
            raise BenchError(f"DAC code {code}: fewer than four output cycles")
        highs = []
        for start, stop in zip(rises[:-1], rises[1:]):
            fall = falls[(falls > start) & (falls < stop)]
            if fall.size != 1:
                raise BenchError(f"DAC code {code}: not one falling edge a cycle")
            highs.append((fall[0] - start) / (stop - start))
        measured.append(100 * float(np.mean(highs)))
        difference.append(window_mean(t, signal, rises[0], rises[-1]))
        common.append(window_mean(t, 0.5 * (table[f"v(op{code})"] + table[f"v(on{code})"]), rises[0], rises[-1]))
    codes = np.array(DUTY_CODES, dtype=float)
    if not np.all(np.diff(measured) > 0) and not np.all(np.diff(measured) < 0):
        raise BenchError(f"duty is not monotonic in the DAC code: {measured}")
    gain = np.polyfit(measured, difference, 1)[0]
    return {
        "duty_pct": [float(value) for value in np.interp(np.arange(modelparams.DAC_CODES), codes, measured)],
        "measured": dict(zip(DUTY_CODES, measured)),
        "det_v_per_pct": float(gain),
        "det_common": float(np.mean(common)),
    }


# ------------------------------------------------------------------ bias start

def bias_deck():
    return f"""
vsup vdd 0 {{vdd}}
ven en_s 0 pwl(0 0 {BIAS_EDGE:.4e} 0 {BIAS_EDGE + 30e-12:.6e} {{vdd}})
ren en_s en 1k
xbias vdd 0 en ib_vco ib_dil ib_cml ib_ob icp_ref bias
vmv ib_vco lv 0
vmd ib_dil ld 0
vmc ib_cml lc 0
vmo ib_ob lo 0
vmp icp_ref lp 0
xlv lv lv 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xld ld ld 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xlc lc lc 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlo lo lo 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xcp vdd 0 0 0 0 vdd 0 lp vctrl cp
vct vctrl 0 {{vdd/2}}
.tran 0.5n {BIAS_STOP:.4e} 0 1n
.options method=gear
"""


BIAS_VECTORS = ["i(vmv)", "i(vmd)", "i(vmc)", "i(vmo)", "i(vmp)"]


def bias_start(runner):
    """Time from the en edge until every reference current first reaches 90% of its final value."""
    runner.run("bias", bias_deck(), f"run\nwrdata bias.txt {' '.join(BIAS_VECTORS)}", "bias")
    table = measure.read_table(runner.folder / "bias.txt", ["time"] + BIAS_VECTORS)
    t = table["time"]
    latest = 0.0
    for name in BIAS_VECTORS:
        final = window_mean(t, table[name], BIAS_STOP - BIAS_FINAL, BIAS_STOP)
        if final <= 0:
            raise BenchError(f"bias output {name} carries no current at the end of the run")
        reached = measure.crossings(t, table[name] / final, 0.9, True)
        reached = reached[reached > BIAS_EDGE]
        if reached.size == 0:
            raise BenchError(f"bias output {name} never reaches 90% of its final current")
        latest = max(latest, float(reached[0]))
    return latest - BIAS_EDGE


# ------------------------------------------------------------------ passives

def passive_deck(common):
    return f"""
vsup vdd 0 {{vdd}}
* filter alone
vlp lp 0 dc 0 ac 1
xlpf lp 0 lpf
* preset closed, its Vctrl side fed by an AC current and no DC load
xpre vdd 0 vdd pv vref_lo vref_hi vpreset
ipv 0 pv dc 0 ac 1
* duty detector into the comparator, one input moved
vdp dp 0 dc {common:.6f} ac 1
vdn dn 0 dc {common:.6f}
xdd 0 dp dn det_p det_n duty_det
xcd vdd 0 det_p det_n 0 0 qd comp
"""


def passives(runner, common):
    """Filter R and C1 (and its own capacitance at Vctrl), preset tap, and detector time constant."""
    control = (f"op\nprint v(pv)\nac {PASSIVE_SWEEP}\nwrdata passives.txt i(vlp) v(pv) v(det_p)")
    log = runner.run("passives", passive_deck(common), control, "passives")
    tap = [line.split("=")[1] for line in log.splitlines() if line.strip().lower().startswith("v(pv)")]
    try:
        preset_v = float(tap[0])
    except (IndexError, ValueError):
        raise BenchError("the preset tap voltage was not printed") from None
    table = read_complex(runner.folder / "passives.txt", ["i(vlp)", "v(pv)", "v(det_p)"])
    return passive_figures(table, preset_v)


def fit_filter(freqs, admittance):
    """R, C1 and a capacitance at the filter's own terminal: Y = sC + 1 / (R + 1 / (s C1))."""
    s = 2j * np.pi * np.asarray(freqs)

    def model(x):
        r, c1, c0 = x[0] * 1e4, x[1] * 1e-10, x[2] * 1e-14
        return s * c0 + 1 / (r + 1 / (s * c1))

    def residual(x):
        error = model(x) / admittance - 1
        return np.concatenate([error.real, error.imag])

    result = least_squares(residual, [1.0, 1.0, 1.0], x_scale="jac")
    worst = float(np.max(np.abs(model(result.x) / admittance - 1)))
    return result.x[0] * 1e4, result.x[1] * 1e-10, result.x[2] * 1e-14, worst


def passive_figures(table, preset_v):
    f = table["frequency"]
    band = (f >= 100e3) & (f <= 100e6)
    r, c1, c0, worst = fit_filter(f[band], -table["i(vlp)"][band])
    if worst > 0.02:
        raise BenchError(f"the filter fits R, C1 and a shunt capacitance only to {100 * worst:.1f}%")
    detector = table["v(det_p)"]
    low = (f >= 100e3) & (f <= 2e6)
    tau = float(np.mean(np.imag(1 / detector[low]) / (2 * np.pi * f[low])))
    tap = table["v(pv)"]
    return {"r": r, "c1": c1, "c_filter": c0, "filter_fit": worst,
            "preset_v": preset_v, "preset_r": float(np.real(tap[f <= 100e3][0])), "det_tau": tau}


# ------------------------------------------------------------------ Vctrl network

def network_deck(supply):
    """Everything on Vctrl but the filter's R and C1: both tanks' varactor networks (with the
    next stages as their input capacitances, as in the vctrl_ac bench), the open preset switch
    and the window comparators between decisions, and the idle pump.

    The three groups hang on three sources held at the same Vctrl, and their admittances add.
    The varactor networks have a bias block of their own, and the other two groups share one.
    """
    return f"""
vsup vdd 0 {{vdd}}
vctl vctrl 0 dc {supply / 2:.6f} ac 1
vb2 band2 0 0
vb1 band1 0 0
vb0 band0 0 0
xbias vdd 0 vdd ib_vco ib_dil ib_cml ib_ob icp_ref bias
rbc ib_cml 0 10k
rbo ib_ob 0 10k
rbp icp_ref 0 10k
xvco vdd 0 vctrl band2 band1 band0 vco_p vco_n ib_vco vco
xlv vco_p vco_n vdd coil_vco
xdil vdd 0 vco_p vco_n vctrl band2 band1 band0 dil_p dil_n dil_ct ib_dil dilfd
xld dil_p dil_n dil_ct coil_dilfd
cbuf_p vco_p 0 70f
cbuf_n vco_n 0 70f
ccml_p dil_p 0 30f
ccml_n dil_n 0 30f

vctl2 vctrl2 0 dc {supply / 2:.6f} ac 1
xbias2 vdd 0 vdd jb_vco jb_dil jb_cml jb_ob jcp_ref bias
rjv jb_vco 0 10k
rjd jb_dil 0 10k
rjc jb_cml 0 10k
rjo jb_ob 0 10k
xpre vdd 0 0 vctrl2 vref_lo vref_hi vpreset
xchi vdd 0 vctrl2 vref_hi 0 0 q_hi comp
xclo vdd 0 vctrl2 vref_lo 0 0 q_lo comp_lo

vctl3 vctrl3 0 dc {supply / 2:.6f} ac 1
xcp vdd 0 0 0 vdd vdd 0 jcp_ref vctrl3 cp
"""


def network_control(points, supply):
    # At ff Newton from the start and gmin stepping both fail on the tanks' operating point,
    # and source stepping then succeeds after about three seconds, so it is taken at once.
    lines = ["option noopiter gminsteps=0"]
    for index, (code, control) in enumerate(points):
        for bit, level in zip((2, 1, 0), bits(code)):
            lines.append(f"alter vb{bit} dc = {supply if level == 'vdd' else 0:.6f}")
        lines += [f"alter {source} dc = {control:.6f}" for source in ("vctl", "vctl2", "vctl3")]
        lines += [f"ac {NETWORK_SWEEP}",
                  f"wrdata network_{index}.txt i(vctl) i(vctl2) i(vctl3) v(xvco.vtune) v(xdil.vtune) "
                  f"{' '.join(GATE_VECTORS[1:])}",
                  "destroy all"]
    return "\n".join(lines)


def networks(runner, supply, points, name="network"):
    """looptf.Network of the Vctrl port at each (band, Vctrl) point, from one ngspice run, with
    the transfer from Vctrl to the voltage across each VCO varactor slice (slices) and the same
    port without the idle pump (without_pump), for a deck that places the pump on transistors."""
    runner.run(name, network_deck(supply), network_control(points, supply), "network")
    found = []
    for index in range(len(points)):
        path = runner.folder / f"network_{index}.txt"
        table = read_complex(path, ["i(vctl)", "i(vctl2)", "i(vctl3)", "v(xvco.vtune)", "v(xdil.vtune)"]
                             + GATE_VECTORS[1:])
        others = -table["i(vctl)"] - table["i(vctl2)"]
        network = looptf.Network(table["frequency"], others - table["i(vctl3)"],
                                 table["v(xvco.vtune)"], table["v(xdil.vtune)"])
        network.without_pump = looptf.Network(table["frequency"], others, table["v(xvco.vtune)"],
                                              table["v(xdil.vtune)"])
        order = np.argsort(table["frequency"])
        network.slices = np.array([(table["v(xvco.vtune)"] - 0.5 * (table[f"v({slice_name}.gate_p)"]
                                                                    + table[f"v({slice_name}.gate_n)"]))[order]
                                   for slice_name in SLICES])
        found.append(network)
        path.rename(runner.folder / f"{name}_{index}.txt")
    return found


def tuning_tau(freqs, transfer):
    """Time constant of a first-order lag fitted to a measured transfer."""
    omega = 2 * np.pi * np.asarray(freqs)
    samples = np.imag(1 / transfer - 1) / omega
    weight = np.abs(1 - transfer)
    return float(np.sum(samples * weight) / np.sum(weight))


def foster(freqs, direct, branches):
    s = 2j * np.pi * np.asarray(freqs)
    admittance = s * direct
    for resistance, capacitance in branches:
        admittance = admittance + s * capacitance / (1 + s * resistance * capacitance)
    return admittance


def fit_network(network, most=4, tolerance=0.01, top=30e6, bottom=100e3):
    """Capacitor and RC branches that reproduce the measured admittance at Vctrl from bottom to top.

    The first branch (and the second, when the DILFD's feed differs from the VCO's by more
    than 2%) carries the time constant of the tuning-node transfer, so its capacitor stands for
    the tuning node. Further branches take up the slow relaxation of the varactors' own bias
    networks, added one at a time until the worst error is within tolerance. Returns the
    direct capacitance, the branches, the VCO's and the DILFD's branch index, and that error.
    """
    band = network.freqs >= bottom * (1 - 1e-9)
    freqs = network.freqs[band & (network.freqs <= top)]
    admittance = network.y(freqs)
    taus = [tuning_tau(network.freqs[band], network.vco[band])]
    dilfd_tau = tuning_tau(network.freqs[band], network.dilfd[band])
    if abs(dilfd_tau - taus[0]) > 0.02 * taus[0]:
        taus.append(dilfd_tau)
    feeds = len(taus)
    low = network.load_at(freqs[0])

    def unpack(x, extra):
        direct = math.exp(x[0]) * low
        branches = [(tau / (math.exp(value) * low), math.exp(value) * low) for tau, value in zip(taus, x[1:1 + feeds])]
        for k in range(extra):
            tau, capacitance = math.exp(x[1 + feeds + 2 * k]), math.exp(x[2 + feeds + 2 * k]) * low
            branches.append((tau / capacitance, capacitance))
        return direct, branches

    best = None
    for extra in range(most + 1):
        start = [math.log(0.05)] + [math.log(0.5 / feeds)] * feeds
        for k in range(extra):
            start += [math.log(1 / (2 * np.pi * freqs[0]) * 10 ** (-(k + 1) * 3 / (extra + 1))), math.log(0.1)]

        def residual(x):
            error = foster(freqs, *unpack(x, extra)) / admittance - 1
            return np.concatenate([error.real, error.imag])

        result = least_squares(residual, start)
        direct, branches = unpack(result.x, extra)

        # A branch the fit has emptied carries no current and is dropped. When that is the
        # DILFD's feed, whose time constant is then within a few percent of the VCO's, the
        # DILFD's tuning node follows the VCO's branch.
        kept = [k for k, branch in enumerate(branches) if k == 0 or branch[1] > 1e-3 * low]
        dilfd_index = kept.index(feeds - 1) if feeds - 1 in kept else 0
        branches = [branches[k] for k in kept]
        worst = float(np.max(np.abs(foster(freqs, direct, branches) / admittance - 1)))
        if best is None or worst < best[-1]:
            best = (direct, branches, 0, dilfd_index, worst)
        if worst <= tolerance:
            break
    return best


# ------------------------------------------------------------------ tuning tables

def shifted(reference, anchor, target_hz):
    """A band's row from another band's 1/f^2 change about the anchor point (bank capacitance adds)."""
    inverse = 1 / target_hz ** 2 + (1 / np.asarray(reference) ** 2 - 1 / reference[anchor] ** 2)
    return 1 / np.sqrt(inverse)


def complete_row(volts, known, reference=None):
    """Every grid point of one band from its measured points {index: Hz}.

    Gaps between measured points follow a spline through them; points beyond the measured span
    follow the reference row's 1/f^2 change from the nearest measured point.
    """
    indices = sorted(known)
    row = np.full(len(volts), np.nan)
    row[indices] = [known[i] for i in indices]
    if len(indices) >= 3:
        spline = CubicSpline(volts[indices], row[indices])
        inner = np.arange(indices[0], indices[-1] + 1)
        row[inner] = np.where(np.isnan(row[inner]), spline(volts[inner]), row[inner])
    elif len(indices) == 2:
        inner = np.arange(indices[0], indices[-1] + 1)
        row[inner] = np.interp(volts[inner], volts[indices], row[indices])
    if np.any(np.isnan(row)):
        if reference is None:
            raise BenchError("a band's row has gaps and no reference row to fill them")
        for side, anchor in ((slice(0, indices[0]), indices[0]), (slice(indices[-1] + 1, None), indices[-1])):
            row[side] = shifted(reference, anchor, row[anchor])[side]
    return row


def plan_bands(volts, mids, central_row, window):
    """Bands whose predicted tuning over the window can reach a target of the reference range."""
    low, high = RATIO * REF_LOW, RATIO * REF_HIGH
    middle = len(volts) // 2
    chosen = []
    for code, hz in sorted(mids.items()):
        span = np.interp(window, volts, shifted(central_row, middle, hz))
        if min(span) <= high and max(span) >= low:
            chosen.append(code)
    return chosen


def vco_rows(volts, measured, central, predicted=None):
    """The eight bands' rows from the measured points {(band, index): Hz}.

    A band with no measured point takes its frequency at vdd/2 from predicted {band: Hz}.
    """
    by_band = {}
    for (code, index), hz in measured.items():
        by_band.setdefault(code, {})[index] = hz
    rows = {central: complete_row(volts, by_band[central])}
    complete = [central]
    for code in sorted(by_band):
        if code != central and len(by_band[code]) > 1:
            rows[code] = complete_row(volts, by_band[code], rows[central])
            complete.append(code)
    middle = len(volts) // 2
    for code in range(modelparams.BANDS):
        if code not in rows:
            nearest = min(complete, key=lambda other: (abs(other - code), other))
            mid = by_band[code][middle] if code in by_band else (predicted or {}).get(code)
            if mid is None:
                raise BenchError(f"band {code} has neither a measured nor a predicted frequency")
            rows[code] = shifted(rows[nearest], middle, mid)
    return np.array([rows[code] for code in range(modelparams.BANDS)]), sorted(complete)


def search_paths(mids, fref, margin=SEARCH_MARGIN):
    """Bands that the logic's band search can try at one reference frequency, and the bands it
    can end on.

    The search tries FIRST_TRIAL and then one lower bit at a time, and keeps a trial band whose fb2
    count reaches SEARCH_KEEP (band 0 is the fastest). The count is taken to within one edge and the
    VCO at the preset to within margin of its frequency at vdd/2 (mids, {band: Hz}), so a band near
    the decision goes both ways. A trial band missing from mids is tried but its subtree is left.
    """
    tried, ends = set(), set()

    def walk(code, bit):
        trial = code | 1 << bit
        tried.add(trial)
        if trial not in mids:
            return
        count = SEARCH_COUNT * mids[trial] / (RATIO * fref)
        ways = []
        if count * (1 + margin) + 1 >= SEARCH_KEEP:
            ways.append(trial)
        if count * (1 - margin) - 1 < SEARCH_KEEP:
            ways.append(code)
        for kept in ways:
            if bit == 0:
                ends.add(kept)
            else:
                walk(kept, bit - 1)

    walk(0, SEARCH_BITS - 1)
    return tried, ends


def search_bands(mids, references, margin=SEARCH_MARGIN):
    """Every band that the band search can try or end on, over the reference frequencies."""
    reached = set()
    for fref in references:
        tried, ends = search_paths(mids, fref, margin)
        reached |= tried | ends
    return reached


def predicted_mids(mids):
    """Every band's frequency at vdd/2: the measured ones, and the others on the geometric step
    fitted to them from their nearest measured band."""
    codes = np.array(sorted(mids))
    if codes.size < 2:
        raise BenchError("two measured bands are needed to predict the others")
    slope = np.polyfit(codes, np.log([mids[code] for code in codes]), 1)[0]
    found = {}
    for code in range(modelparams.BANDS):
        nearest = min(codes, key=lambda other: (abs(other - code), other))
        found[code] = mids[code] if code in mids else float(mids[nearest] * np.exp(slope * (code - nearest)))
    return found


def dilfd_rows(volts, vco, ratios, central):
    """DILFD free-running rows: the VCO's rows times the measured ratio of the two.

    ratios holds {(band, index): 2 f_dilfd / f_vco}. The middle point is measured on the bands
    that can hold a lock point, and a band without one takes its nearest such band's ratio. The
    ratio's change along Vctrl is measured on the central band only.
    """
    middle = len(volts) // 2
    along = sorted(index for code, index in ratios if code == central)
    change = np.interp(volts, volts[along], [ratios[central, index] - ratios[central, middle] for index in along])
    known = sorted(code for code, index in ratios if index == middle)
    rows = []
    for code in range(modelparams.BANDS):
        nearest = min(known, key=lambda other: (abs(other - code), other))
        rows.append(vco[code] * (ratios[nearest, middle] + change) / 2)
    return np.array(rows)


def model_grid(volts, rows):
    """The model's finer table: each row's spline through the measured grid."""
    fine = np.linspace(volts[0], volts[-1], MODEL_POINTS)
    return fine, np.array([CubicSpline(volts, row)(fine) for row in rows])


def local_gain(volts, row, control):
    """df/dV of a row's spline at control, in Hz/V."""
    return float(CubicSpline(volts, row)(control, 1))


# ------------------------------------------------------------------ all runs at one corner

class Fit:
    """The parameter set and what the model bench needs beside it."""

    def __init__(self, runner, supply):
        self.runner, self.supply = runner, supply
        self.volts = grid(supply)

    def network_at(self, points, name="network"):
        """Measured networks at (band, Vctrl) points, each with its FM transfer."""
        found = networks(self.runner, self.supply, points, name)
        return [with_fm(network, self.weights(control)) for network, (_, control) in zip(found, points)]

    def weights(self, control):
        return slice_weights(self.gains, control)

    def kvco(self, code, control):
        return local_gain(self.volts, self.vco[code], control)

    def measured_band(self, code):
        return code in self.complete

    def tried_bands(self):
        """Bands with a tank run at vdd/2."""
        return sorted({code for code, index in self.measured if index == GRID_POINTS // 2})


class TankJobs:
    """Tank runs at grid points of the tuning table, one ngspice session for each group submitted."""

    def __init__(self, pool, runner, volts):
        self.pool, self.runner, self.volts, self.jobs = pool, runner, volts, {}

    def submit(self, code, points):
        """Runs one band at points [(grid index, pushed slice or None)] in one session."""
        job = self.pool.submit(tanks, self.runner, code, [(self.volts[index], pushed) for index, pushed in points])
        for place, (index, pushed) in enumerate(points):
            self.jobs[code, index, pushed] = (job, place)

    def get(self, code, index, pushed=None):
        job, place = self.jobs[code, index, pushed]
        return job.result()[place]

    def measured(self, index=None):
        """{(band, grid index): Hz} of the runs without a push, at one grid index if given."""
        return {(code, at): self.get(code, at)["freq"] for code, at, pushed in list(self.jobs)
                if pushed is None and index in (None, at)}

    def departure(self):
        return max(self.get(*key)["departure"] for key in list(self.jobs))


def measure_corner(runner, supply):
    """Runs every block at the corner, at most WORKERS at once, and returns a Fit."""
    fit, pool = Fit(runner, supply), Pool()
    volts, middle = fit.volts, GRID_POINTS // 2
    target = RATIO * 0.5 * (REF_LOW + REF_HIGH)
    runs = TankJobs(pool, runner, volts)

    # the bands at vdd/2 that the band search can try, one level at a time, with the pump and the bias
    runs.submit(FIRST_TRIAL, [(middle, None)])
    pump_job = pool.submit(pump, runner, supply)
    bias_job = pool.submit(bias_start, runner)
    delays = gain_delays(runner, supply)
    references = np.linspace(REF_LOW, REF_HIGH, 32)
    while True:
        mids = {code: hz for (code, _), hz in runs.measured(middle).items()}
        central = min(mids, key=lambda code: abs(mids[code] - target))
        wanted = search_bands(mids, references) | {central - 1, central + 1}
        wanted = sorted(code for code in wanted - set(mids) if 0 <= code < modelparams.BANDS)
        if not wanted:
            break
        for code in wanted:
            runs.submit(code, [(middle, None)])

    # the central band along Vctrl with the slice pushes in two sessions, the clock chain and the duty path
    half = len(CENTRAL_POINTS) // 2
    for indices, pushed_at in ((CENTRAL_POINTS[:half], SLICE_POINTS[0]), (CENTRAL_POINTS[half:], SLICE_POINTS[1])):
        runs.submit(central, [(index, None) for index in indices] + [(pushed_at, k) for k in LADDER_SLICES])
    free = {(central, index): pool.submit(dilfd_free, runner, central, volts[index])
            for index in (1, middle, GRID_POINTS - 2)}
    network_job = pool.submit(networks, runner, supply, [(central, volts[middle])], "network_model")
    point = runs.get(central, middle)
    clock_job = pool.submit(clocks, runner, supply, point["freq"] / 4, point["cml_amplitude"], point["cml_common"])
    duty_job = pool.submit(duty, runner, point["freq"], point["amplitude"], point["common"])
    duty_fit = duty_job.result()
    comp_job = pool.submit(comparators, runner, supply, duty_fit["det_common"])
    passive_job = pool.submit(passives, runner, duty_fit["det_common"])
    comp = comp_job.result()

    # detector and pump gain at vdd/2, on the central band's Vctrl node
    moving_job = pool.submit(moving_gain, runner, supply, volts[middle], delays, network_job.result()[0])

    # the other bands that can hold a lock point, along Vctrl
    central_row = complete_row(volts, {index: runs.get(central, index)["freq"] for index in (*CENTRAL_POINTS, middle)})
    fit.planned = plan_bands(volts, predicted_mids(mids), central_row, (comp["lo_trip"], comp["hi_trip"]))
    for code in fit.planned:
        if code != central:
            extra = [] if code in mids else [(middle, None)]
            runs.submit(code, [(index, None) for index in CANDIDATE_POINTS] + extra)
            free[code, middle] = pool.submit(dilfd_free, runner, code, volts[middle])

    # DILFD locking range at the slowest of those bands, where the VCO swings least
    slow = max(fit.planned + [central])
    if (slow, middle) not in free:
        free[slow, middle] = pool.submit(dilfd_free, runner, slow, volts[middle])
    slow_point, slow_free = runs.get(slow, middle), free[slow, middle].result()
    lock_jobs = [pool.submit(dilfd_lock, runner, slow, volts[middle], 2 * slow_free, slow_point["amplitude"],
                             slow_point["common"], side) for side in (-1, 1)]

    # results
    measured = runs.measured()
    ratios = {key: 2 * job.result() / measured[key] for key, job in free.items()}
    fit.predicted = predicted_mids({code: hz for (code, index), hz in measured.items() if index == middle})
    fit.vco, fit.complete = vco_rows(volts, measured, central, fit.predicted)
    fit.dilfd = dilfd_rows(volts, fit.vco, ratios, central)
    fit.central, fit.slow, fit.measured, fit.ratios = central, slow, measured, ratios
    fit.pump, fit.bias_start = pump_job.result(), bias_job.result()
    fit.gain_delays, fit.moving = delays, [moving_job.result()]
    fit.clocks, fit.duty, fit.comp, fit.passives = clock_job.result(), duty_fit, comp, passive_job.result()
    fit.lock = [job.result() for job in lock_jobs]
    fit.gains = {volts[index]: slice_gains(runs.get(central, index),
                                           [runs.get(central, index, k) for k in LADDER_SLICES],
                                           local_gain(volts, fit.vco[central], volts[index]))
                 for index in SLICE_POINTS}
    fit.model_network = with_fm(network_job.result()[0], fit.weights(volts[middle]))
    fit.point = point
    fit.departure = runs.departure()
    fit.params = parameters(fit)
    return fit


def pump_scale(pump, gain):
    """Near-lock gain over the mean DC current at trim code 2; the model's pump currents of every
    code are scaled by it, so that its gain near lock is the transistors'."""
    static = 0.5 * (pump["icp_up"][2] + pump["icp_dn"][2])
    return gain / static


def loop_parameters(supply, pump, clocks, passives, point, network, volts, vco, dilfd, gain):
    """The model's parameters that the loop's dynamics depend on, and the network fit's error.

    gain is the detector and pump's charge per unit offset near rest, at trim code 2.
    """
    scale = pump_scale(pump, gain)
    direct, branches, vco_branch, dil_branch, worst = fit_network(network)
    fine, vco_fine = model_grid(volts, vco)
    _, dil_fine = model_grid(volts, dilfd)
    chain = (point["dil_delay"] + point["cml_delay"] + clocks["c2c_delay"] + clocks["tspc_delay"]
             + clocks["div4_delay"])
    params = dict(modelparams.nominal(supply))
    params.update({
        "vdd":              supply,
        "ratio":            RATIO,
        "ref_delay_s":      clocks["ref_delay"],
        "fb_delay_s":       chain,
        "clk_delay_s":      clocks["clk_delay"],
        "pfd_reset_s":      clocks["pfd_reset"],
        "pump_lo_v":        pump["low"],
        "pump_hi_v":        pump["high"],
        "r_ohm":            passives["r"],
        "c1_f":             passives["c1"],
        "net_c0_f":         direct + passives["c_filter"],
        "net_branches":     [list(branch) for branch in branches],
        "net_vco_branch":   vco_branch,
        "net_dil_branch":   dil_branch,
        "preset_v":         passives["preset_v"],
        "preset_r_ohm":     passives["preset_r"],
        "icp_up_a":         [scale * current for current in pump["icp_up"]],
        "icp_dn_a":         [scale * current for current in pump["icp_dn"]],
        "vtune_v":          [float(value) for value in fine],
        "vco_hz":           vco_fine.tolist(),
        "dil_hz":           dil_fine.tolist(),
    })
    return params, worst


def parameters(fit):
    """The model's parameter set from the runs."""
    comp, passive, duty_fit = fit.comp, fit.passives, fit.duty
    params, fit.network_fit_error = loop_parameters(fit.supply, fit.pump, fit.clocks, passive, fit.point,
                                                    fit.model_network, fit.volts, fit.vco, fit.dilfd,
                                                    gain_at(fit.moving, fit.supply / 2))
    direct, poles, fit.fm_fit_error = fit_fm(fit.model_network)
    params.update({
        "fm_direct":        direct,
        "fm_poles":         [list(pole) for pole in poles],
        "vctrl_init_v":     0.0,
        "dil_lock_lo_pct":  fit.lock[0],
        "dil_lock_hi_pct":  fit.lock[1],
        "comp_hi_trip_v":   comp["hi_trip"],
        "comp_hi_sign":     comp["hi_sign"],
        "comp_lo_trip_v":   comp["lo_trip"],
        "comp_lo_sign":     comp["lo_sign"],
        "comp_delay_s":     comp["delay"],
        "duty_offset_v":    comp["duty_offset"],
        "duty_chop_invert": comp["chop_invert"],
        "det_v_per_pct":    duty_fit["det_v_per_pct"],
        "det_tau_s":        passive["det_tau"],
        "bias_start_s":     fit.bias_start,
        "duty_pct":         list(duty_fit["duty_pct"]),
    })
    return modelparams.check(params)


def cpu_seconds():
    """CPU time of this process and every child it has waited for."""
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime
