#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# spur.py   Reference spur from the tuning-node ripple in lock
# ---------------------------------------------------------------------------

import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import fits  # noqa: E402
import loopmeas as measure  # noqa: E402
from spicerun import BenchError, Runner, bits  # noqa: E402

# ------------------------------------------------------------------ settings

RATIO          = 32
REF_TARGET     = 153.125e6      # middle of the 150 to 156.25 MHz reference range
REF_EDGE       = 100e-12
HOLD_REF_START = 0.5e-9
HOLD_SETTLE    = 9              # the dump follower slews back from the detector's DC state within 8 held cycles at ss
PROBE_LAGS     = (-4e-12, 4e-12, 12e-12)  # one held cycle each, around the 1 to 5 ps the loop rested at
PROBE_GAIN     = (50e-6, 1e-3)  # charge per unit lag the pump can plausibly give
SETTLE_CYCLES  = 12             # the run starts at the probed resting phase
CYCLES         = 12             # reference cycles in the ripple window
PLACE_GAIN     = 200e6          # places the first fit pair only; the gain printed is measured
SLOPE_STEP     = 0.05           # half-width of the Kvco fit around the lock Vctrl
WINDOW_MARGIN  = 0.35           # pump compliance edge from either rail
FIT_STOP       = 7e-9           # VCO fit run length, within 0.05 MHz of a 9.5 ns run
FIT_FROM       = 4.5e-9         # within 0.1 MHz of its final frequency by then
STEP_FAST      = 4e-12          # 50 steps a 5 GHz cycle
STEP_SETTLE    = 100e-12        # PFD and pump edges set the step, not this cap
RELTOL_LOCK    = 1e-5           # the tuning-node ripple is below 1e-4 of Vctrl
VNTOL          = 1e-8
DETREND        = 3              # polynomial order fitted out with the tone
DAC_MID        = "100000"       # duty DAC at zero offset
GRID           = 1e-12          # resampling step of the ripple window
SETTLED        = 2e-12          # largest phase drift across the window
REST_MATCH     = 8e-12          # the free loop rested 3 to 5 ps early of the held probes

# ------------------------------------------------------------------ netlist

def subckt_ports(text, name):
    """Ports of one subcircuit in a netlist, without its parameters."""
    joined = re.sub(r"\n\s*\+", " ", text)
    for line in joined.splitlines():
        words = re.split(r"\s[;$]", line, maxsplit=1)[0].split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == name:
            return [word.lower() for word in words[2:] if "=" not in word]
    raise BenchError(f"the netlist holds no subcircuit {name}")


def subckt_body(text, name):
    """Device lines of one subcircuit, continuation lines joined, comments dropped."""
    joined = re.sub(r"\n\s*\+", " ", text)
    inside, lines = False, []
    for line in joined.splitlines():
        words = re.split(r"\s[;$]", line, maxsplit=1)[0].split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) >= 2 and words[1].lower() == name
        elif words[0].lower() == ".ends":
            inside = False
        elif inside:
            lines.append([word.lower() for word in words])
    if not lines:
        raise BenchError(f"the netlist holds no devices in subcircuit {name}")
    return lines


def tuning_node(text, cell="vco", port="vctrl"):
    """Internal node that the cell's feed resistor takes from its control port."""
    found = set()
    for words in subckt_body(text, cell):
        plain = [word for word in words if "=" not in word]
        if plain[0].startswith("r"):
            nodes, model = plain[1:3], plain[3] if len(plain) > 3 else ""
        elif plain[0].startswith("x"):
            nodes, model = plain[1:-1], plain[-1]
        else:
            continue
        if not (plain[0].startswith("r") or "res" in model) or port not in nodes:
            continue
        others = [node for node in nodes[:2] if node != port]
        found.update(node for node in others if node not in ("vss", "0"))
    if len(found) != 1:
        raise BenchError(f"{cell} has {len(found)} resistors from {port} to an inner node ({sorted(found)}), one expected")
    return found.pop()


def shorted_coil(text, name):
    """A coil's subcircuit under a new name, with every inductor replaced by a short."""
    body, inside = [], False
    for line in text.splitlines():
        words = line.split(";", 1)[0].split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name:
            inside = True
            body.append(" ".join([words[0], f"{name}_shorted", *words[2:]]))
        elif inside and words[0].lower() == ".ends":
            body.append(f".ends {name}_shorted")
            return "\n".join(body)
        elif inside and words[0].lower().startswith("l"):
            body.append(f"r{words[0]} {words[1]} {words[2]} 1m")
        elif inside:
            body.append(" ".join(words))
    raise BenchError(f"no complete subcircuit {name} in the coil file")


def instance(label, cell, ports, nets):
    """Instance line that ties each port by name, refusing a port the bench does not know."""
    unknown = [port for port in ports if port not in nets]
    if unknown:
        raise BenchError(f"{cell} has ports {unknown} that this bench does not drive")
    return f"{label} {' '.join(nets[port] for port in ports)} {cell}"


def pfd_instance(netlist_text, fb="fb"):
    return instance("xpfd", "pfd", subckt_ports(netlist_text, "pfd"),
                    {"vdd": "vdd", "vss": "0", "ref": "ref", "fb": fb, "up": "up", "dn": "dn", "pump_en": "vdd"})


# ------------------------------------------------------------------ tuning fit

def tank_deck(code, control_voltage):
    band2, band1, band0 = bits(code)
    dac = " ".join("vdd" if digit == "1" else "0" for digit in DAC_MID)
    return f"""
vsup vdd 0 {{vdd}}
vctl vset 0 {control_voltage:.6f}
rctl vset vctrl 1k
xbias vdd 0 vdd ib_vco ib_dil ib_cml ib_ob icp_ref bias
xvco vdd 0 vctrl {band2} {band1} {band0} vco_p vco_n ib_vco vco
xlv vco_p vco_n vdd coil_vco
xdil vdd 0 vco_p vco_n vctrl {band2} {band1} {band0} dil_p dil_n dil_ct ib_dil dilfd
xld dil_p dil_n dil_ct coil_dilfd
xcml vdd 0 dil_p dil_n cml_p cml_n ib_cml cml_div2
xc2c vdd 0 cml_p cml_n ck1g cml2cmos
xob vdd 0 vco_p vco_n {dac} out_p out_n ib_ob outbuf
cop out_p 0 50f
con out_n 0 50f
xdd 0 out_p out_n det_p det_n duty_det
rpr icp_ref 0 10k
.ic v(vco_p)={{vdd+0.1}} v(vco_n)={{vdd-0.1}} v(dil_p)=1.0 v(dil_n)=0.8 v(cml_p)=1.6 v(cml_n)=1.4
.tran {STEP_FAST} {FIT_STOP} 0 {STEP_FAST}
.options klu method=trap
"""


def vco_frequency(runner, code, control_voltage):
    name = f"fit_b{code}_v{int(round(control_voltage * 1e4))}"
    runner.run(name, tank_deck(code, control_voltage), f"run\nwrdata {name}.txt v(vco_p) v(vco_n)", "fit")
    table = measure.read_table(runner.folder / f"{name}.txt", ["time", "v(vco_p)", "v(vco_n)"])
    edges = measure.crossings(table["time"], table["v(vco_p)"] - table["v(vco_n)"], 0.0)
    # trap at a fixed step reads the tank 0.12% low, about 30 mV of Vctrl
    return fits.corrected(measure.frequency(edges, start=FIT_FROM, least=10), STEP_FAST)


def lock_point(frequency_of, start, start_frequency, target, low, high, tries=2):
    """Lock Vctrl and the local gain there, from a pair of fit runs around the lock.

    The first pair is placed with a nominal gain and moved once if the lock falls outside it.
    """
    center = start + (target - start_frequency) / PLACE_GAIN
    points = {start: start_frequency}
    for _ in range(tries):
        center = min(max(center, low + SLOPE_STEP), high - SLOPE_STEP)
        below, above = center - SLOPE_STEP, center + SLOPE_STEP
        for control in (below, above):
            if control not in points:
                points[control] = frequency_of(control)
        gain = (points[above] - points[below]) / (above - below)
        if gain == 0:
            raise BenchError(f"the VCO did not tune between {below:.3f} and {above:.3f} V")
        lock = below + (target - points[below]) / gain
        if not low <= lock <= high:
            raise BenchError(f"lock Vctrl {lock:.3f} V is outside the pump's window {low:.2f} to {high:.2f} V")
        if abs(lock - center) <= 1.5 * SLOPE_STEP:
            return lock, gain, sorted(points.items())
        center = lock
    raise BenchError(f"the lock Vctrl estimate {lock:.3f} V stayed outside the fit pair")


def receiver_delays(runner, netlist_text, supply):
    """Delays of the two receivers, ref from its pulse source and fb from its sine, into the PFD."""
    pfd = pfd_instance(netlist_text)
    sine_at = 3.5e-9
    body = f"""
vsup vdd 0 {{vdd}}
vref refsrc 0 pulse(0 {{vdd}} 1e-9 {REF_EDGE:.3e} {REF_EDGE:.3e} 3e-9 6.4e-9)
rref refsrc ref_clk 50
xrefbuf vdd 0 ref_clk ref refbuf
bfb fbsine 0 v = {{vdd}} * 0.5 * (1 + sin(2 * pi * {REF_TARGET:.6e} * (time - {sine_at:.4e})))
xfbbuf vdd 0 fbsine fb refbuf
{pfd}
.tran 2p 5e-9 0 2p
.options klu method=trap
"""
    runner.run("receivers", body, "run\nwrdata receivers.txt v(refsrc) v(ref) v(fbsine) v(fb)", "fit")
    table = measure.read_table(runner.folder / "receivers.txt", ["time", "v(refsrc)", "v(ref)", "v(fbsine)", "v(fb)"])
    delays = []
    for source, out, earliest in (("v(refsrc)", "v(ref)", 0.5e-9), ("v(fbsine)", "v(fb)", sine_at - 1e-9)):
        into = measure.crossings(table["time"], table[source], supply / 2)
        outof = measure.crossings(table["time"], table[out], supply / 2)
        into, outof = into[into > earliest], outof[outof > earliest]
        if into.size == 0 or outof.size == 0:
            raise BenchError(f"the receiver driving {out} did not switch")
        delays.append(float(outof[0] - into[0]))
    return delays


# ------------------------------------------------------------------ lock run

def lock_circuit(netlist_text, coils, code, lock_voltage, lock_gain, tune, ref_start):
    band2, band1, band0 = bits(code)
    period = 1 / REF_TARGET
    pfd = pfd_instance(netlist_text)
    cp = instance("xcp", "cp", subckt_ports(netlist_text, "cp"),
                  {"vdd": "vdd", "vss": "0", "up": "up", "dn": "dn", "icp1": "vdd", "icp0": "0",
                   "icp_ref": "icp_ref", "vctrl": "vctrl", "pump_en": "vdd"})
    return f"""
* The tanks carry their own VCO and DILFD subcircuits with the tail mirrors
* tied off (ibias at vss), so neither tank oscillates and only the varactor
* networks, behind their feed resistors, load Vctrl. The oscillator and the
* divide-by-{RATIO} are a phase integrator driven from the VCO's tuning node
* ({tune}), with the gain fitted around the lock Vctrl on band {code}.
* The coils keep their resistance and substrate branches but have their
* inductance shorted. Below 1 GHz it is under 8 ohm against the varactor
* networks' kilohms, and left in, the idle tanks ring at 2.5 and 5 GHz after
* every pump edge, which doubles the run time.
{coils}
vsup vdd 0 {{vdd}}
vref refsrc 0 pulse(0 {{vdd}} {ref_start:.6e} {REF_EDGE:.3e} {REF_EDGE:.3e} {period / 2 - REF_EDGE:.6e} {period:.6e})
rref refsrc ref_clk 50
xbias vdd 0 vdd ib_vco ib_dil ib_cml ib_ob icp_ref bias
rib1 ib_vco 0 10k
rib2 ib_dil 0 10k
rib3 ib_cml 0 10k
rib4 ib_ob 0 10k
xrefbuf vdd 0 ref_clk ref refbuf
{pfd}
{cp}
xlpf vctrl 0 lpf
xpre vdd 0 0 vctrl vref_lo vref_hi vpreset
xvco vdd 0 vctrl {band2} {band1} {band0} vco_p vco_n 0 vco
xlv vco_p vco_n vdd coil_vco_shorted
xdil vdd 0 vco_p vco_n vctrl {band2} {band1} {band0} dil_p dil_n dil_ct 0 dilfd
xld dil_p dil_n dil_ct coil_dilfd_shorted
* excess phase of fb, in reference cycles
bexcess 0 excess i = {lock_gain / RATIO:.6e} * (v(xvco.{tune}) - {lock_voltage:.6f}) * 1e-9
cexcess excess 0 1e-9
rexcess excess 0 1e12
* A sine squared by a second reference receiver gives the detector a transistor
* edge; an ideal sharp edge is placed only to within a solver step.
bfb fbsine 0 v = {{vdd}} * 0.5 * (1 + sin(2 * pi * ({REF_TARGET:.6e} * time + v(excess))))
xfbbuf vdd 0 fbsine fb refbuf
"""


def hold_deck(circuit, lock_voltage, steps, stop):
    """Held start; steps holds (time, excess phase) pairs, the first at time 0."""
    points = " ".join(f"{time:.9e} {phase:.6f}" if index == 0 else f"{time - 1e-12:.9e} {steps[index - 1][1]:.6f} {time:.9e} {phase:.6f}"
                      for index, (time, phase) in enumerate(steps))
    return circuit + f"""
* Start-up only: Vctrl is held at the lock point while the pump's dump
* follower settles and the detector sees its first edges, then fb is moved
* by a few picoseconds a cycle. The charge the pump gives the held Vctrl at
* each phase places the resting phase, and the lock run starts there from the
* node voltages at the end, with the detector reset. At ff the operating
* point converges only through ngspice's transient fallback, which ignores
* .ic and leaves the follower unsettled.
vhold vctrl 0 {lock_voltage:.6f}
vhold_excess excess 0 pwl({points})
.tran {STEP_SETTLE} {stop:.9e} 0 {STEP_SETTLE}
.options klu method=trap reltol={RELTOL_LOCK}
"""


def cycle_charges(time, current, windows):
    """Charge into the held Vctrl over each window."""
    charges = []
    for start, stop in windows:
        inside = (time >= start) & (time <= stop + 1e-12)
        if np.count_nonzero(inside) < 3 or time[0] > start or time[-1] < stop - 1e-12:
            raise BenchError("a probe cycle of the held run is not inside its run")
        charges.append(float(np.trapezoid(current[inside], time[inside])))
    return charges


def resting_lag(lags, charges):
    """fb lag at which the pump gives the held Vctrl no net charge, between the probes that straddle it."""
    pairs = list(zip(zip(lags, charges), zip(lags[1:], charges[1:])))
    straddling = [pair for pair in pairs if pair[0][1] <= 0 <= pair[1][1]]
    if not straddling:
        raise BenchError(f"no two probes straddle the resting phase (charges {[round(q * 1e15, 3) for q in charges]} fC "
                         f"at lags {[round(lag * 1e12, 1) for lag in lags]} ps)")
    (low, low_charge), (high, high_charge) = straddling[0]
    gain = (high_charge - low_charge) / (high - low)
    if not PROBE_GAIN[0] < gain < PROBE_GAIN[1]:
        raise BenchError(f"the pump gave {gain * 1e6:.1f} uA of charge per unit lag between the probes, "
                         f"outside {PROBE_GAIN[0] * 1e6:.0f} to {PROBE_GAIN[1] * 1e6:.0f} uA")
    return low - low_charge / gain


def release_deck(circuit, state, stop):
    return circuit + f"""
* starts from the held run's last node voltages
{state}
.tran {STEP_SETTLE} {stop:.9e} 0 {STEP_SETTLE} uic
.options klu method=trap reltol={RELTOL_LOCK} vntol={VNTOL}
"""


def held_state(path, excess, supply):
    """The held run's node voltages as .ic lines, with the excess phase moved on."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"the held run wrote no node voltages ({path.name})")
    values = {}
    for line in path.read_text().splitlines():
        match = re.fullmatch(r"\.ic\s+v\((\S+)\)\s*=\s*(\S+)", line.strip())
        if match:
            values[match[1].lower()] = float(match[2])
    for node in ("vctrl", "excess", "up", "dn"):
        if node not in values:
            raise BenchError(f"the held run's node voltages lack {node}")
    if max(values["up"], values["dn"]) > supply / 2:
        raise BenchError("the phase detector is not reset at the end of the held run")
    values["excess"] = excess
    return "\n".join(f".ic v({node})={value:.9g}" for node, value in values.items())


def tone(time, value, frequency, start, stop, order=DETREND):
    """Amplitude at frequency over [start, stop], with a slow polynomial drift fitted out.

    The window should hold whole cycles. Returns the amplitude and the drift's change across
    the window.
    """
    grid = np.arange(start, stop, GRID)
    if grid.size < 16 or time[0] > start or time[-1] < stop - GRID:
        raise BenchError("the ripple window is not inside the run")
    sampled = np.interp(grid, time, value)
    span = 2 * (grid - start) / (stop - start) - 1
    angle = 2 * np.pi * frequency * (grid - start)
    drift = [np.polynomial.legendre.legval(span, np.eye(order + 1)[k]) for k in range(order + 1)]
    basis = np.column_stack([*drift, np.cos(angle), np.sin(angle)])
    coefficients, *_ = np.linalg.lstsq(basis, sampled, rcond=None)
    slow = basis[:, :order + 1] @ coefficients[:order + 1]
    return float(np.hypot(coefficients[-2], coefficients[-1])), float(slow[-1] - slow[0])


# ------------------------------------------------------------------ bench

def start_phase(lag, ref_start, ref_delay, fb_delay):
    """Excess phase that puts fb's edge at the detector lag after ref's first edge."""
    return (1 - (ref_start + REF_EDGE / 2 + ref_delay + lag - fb_delay) * REF_TARGET) % 1


def held_start(runner, circuit, lock, supply, delays):
    """Held run with its probes; returns the lock run's start state and the probe figures."""
    period = 1 / REF_TARGET
    cycles = HOLD_SETTLE + len(PROBE_LAGS)
    quiet = [HOLD_REF_START + (cycle + 0.75) * period for cycle in range(cycles)]
    phases = [start_phase(lag, HOLD_REF_START, *delays) for lag in PROBE_LAGS]
    steps = [(0, phases[0])] + [(quiet[HOLD_SETTLE + index - 1], phase) for index, phase in enumerate(phases) if index]
    runner.run("hold", hold_deck(circuit, lock, steps, quiet[-1]),
               "run\nwrdata hold.txt i(vhold) v(ref) v(fb)\nwrnodev hold.ic", "lock")
    held = measure.read_table(runner.folder / "hold.txt", ["time", "i(vhold)", "v(ref)", "v(fb)"])

    # charge and detector offset of each probe cycle
    probes = list(zip(quiet[HOLD_SETTLE - 1:-1], quiet[HOLD_SETTLE:]))
    charges = cycle_charges(held["time"], held["i(vhold)"], probes)
    ref = measure.crossings(held["time"], held["v(ref)"], supply / 2)
    fb = measure.crossings(held["time"], held["v(fb)"], supply / 2)
    offsets = []
    for start, stop in probes:
        edge = ref[(ref > start) & (ref < stop)]
        if edge.size != 1:
            raise BenchError(f"{edge.size} ref edges in a probe cycle of the held run, one expected")
        offsets.append(float(measure.phase_errors(edge, fb)[0]))

    # the lock run's time starts at the held run's end
    rest_lag = resting_lag(PROBE_LAGS, charges)
    excess = (start_phase(rest_lag, HOLD_REF_START, *delays) + REF_TARGET * quiet[-1]) % 1
    return {
        "state": held_state(runner.folder / "hold.ic", excess, supply),
        "ref_start": HOLD_REF_START + cycles * period - quiet[-1],
        "predicted": float(np.interp(rest_lag, PROBE_LAGS, offsets)),
        "probes": list(zip(PROBE_LAGS, offsets, charges)),
    }


def main():
    try:
        folder, header, netlist = (os.environ[name] for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
        supply = float(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        raise BenchError(f"{missing} is not set; run this through signoff") from None
    root = Path(__file__).resolve().parent.parent
    netlist_text = Path(netlist).read_text()
    tune = tuning_node(netlist_text)
    runner = Runner(folder, header, netlist, root)
    period = 1 / REF_TARGET
    low, high = WINDOW_MARGIN, supply - WINDOW_MARGIN

    # band and local gain
    code, searched = measure.search_band(lambda trial: vco_frequency(runner, trial, supply / 2), RATIO * REF_TARGET)
    lock, gain, points = lock_point(lambda v: vco_frequency(runner, code, v), supply / 2, searched[code],
                                    RATIO * REF_TARGET, low, high)
    for control, found in points:
        print(f"fit band {code} at {control:.4f} V: {found / 1e9:.5f} GHz")

    # held start at the probed resting phase
    delays = receiver_delays(runner, netlist_text, supply)
    coils = "\n".join(shorted_coil((root / "spice" / f"{name}.spice").read_text(), name) for name in ("coil_vco", "coil_dilfd"))
    held = held_start(runner, lock_circuit(netlist_text, coils, code, lock, gain, tune, HOLD_REF_START), lock, supply, delays)

    # lock run
    stop = held["ref_start"] + (SETTLE_CYCLES + CYCLES) * period
    circuit = lock_circuit(netlist_text, coils, code, lock, gain, tune, held["ref_start"])
    runner.run("lock", release_deck(circuit, held["state"], stop), f"run\nwrdata lock.txt v(ref) v(fb) v(vctrl) v(xvco.{tune})", "lock")
    table = measure.read_table(runner.folder / "lock.txt", ["time", "v(ref)", "v(fb)", "v(vctrl)", f"v(xvco.{tune})"])
    time = table["time"]

    # phase in the window
    window = (stop - CYCLES * period, stop)
    ref = measure.crossings(time, table["v(ref)"], supply / 2)
    fb = measure.crossings(time, table["v(fb)"], supply / 2)
    ref = ref[ref >= window[0]]
    if ref.size < CYCLES - 1:
        raise BenchError(f"{ref.size} ref edges in the last {CYCLES} cycles")
    errors = measure.phase_errors(ref, fb)
    if np.max(np.abs(errors)) > period / 4:
        raise BenchError(f"fb is {np.max(np.abs(errors)) * 1e12:.0f} ps from ref in the window: the loop is not in lock")
    if abs(np.mean(errors) - held["predicted"]) > REST_MATCH:
        raise BenchError(f"the loop rests at {np.mean(errors) * 1e12:.2f} ps, not near the probed {held['predicted'] * 1e12:.2f} ps")
    phase_drift = float(np.polyfit(ref - ref[0], errors, 1)[0] * (ref[-1] - ref[0]))
    if abs(phase_drift) > SETTLED:
        raise BenchError(f"the phase moved {phase_drift * 1e12:.2f} ps across the window: the loop has not settled")

    # ripple at the reference frequency
    ripple, _ = tone(time, table[f"v(xvco.{tune})"], REF_TARGET, *window)
    ripple_vctrl, _ = tone(time, table["v(vctrl)"], REF_TARGET, *window)
    middle = window[0] + CYCLES // 2 * period
    halves = [tone(time, table[f"v(xvco.{tune})"], REF_TARGET, *part)[0] for part in ((window[0], middle), (middle, window[1]))]
    if ripple <= 0 or min(halves) <= 0:
        raise BenchError("no ripple at the reference frequency")
    spur = 20 * np.log10(abs(gain) * ripple / (2 * REF_TARGET))

    for lag, offset, charge in held["probes"]:
        print(f"probe at {lag * 1e12:+.0f} ps ({offset * 1e12:+.2f} ps at the detector): {charge * 1e15:.3f} fC a cycle")
    print(f"band = {code}")
    print(f"fref_mhz = {REF_TARGET / 1e6:.4f}")
    print(f"lock_vctrl_v = {lock:.4f}")
    print(f"kvco_mhz_per_v = {gain / 1e6:.2f}")
    print(f"probe_rest_offset_ps = {held['predicted'] * 1e12:.2f}")
    print(f"rest_offset_ps = {float(np.mean(errors)) * 1e12:.2f}")
    print(f"rest_offset_pp_ps = {float(np.ptp(errors)) * 1e12:.3f}")
    print(f"window_phase_drift_ps = {phase_drift * 1e12:.3f}")
    print(f"v1_vctrl_uv = {ripple_vctrl * 1e6:.3f}")
    print(f"v1_uv = {ripple * 1e6:.3f}")
    print(f"v1_halves_db = {20 * np.log10(halves[1] / halves[0]):.2f}")
    print(f"spur_dbc = {spur:.2f}")
    print(f"cpu_fit_s = {runner.cpu['fit']:.1f}")
    print(f"cpu_lock_s = {runner.cpu['lock']:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError) as error:
        print(f"spur bench failed: {error}", file=sys.stderr)
        sys.exit(1)
