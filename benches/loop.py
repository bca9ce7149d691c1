#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# loop.py   Closed-loop lock bench of the transmit clock
# ---------------------------------------------------------------------------
"""Runs at one corner, inside a signoff command bench, in four parts.

1. Tuning fit: the transistor VCO with its real loads (DILFD, CML divider, output buffer)
   at the band chosen by a 3-step binary search at the preset Vctrl, then at five Vctrl
   points on that band, plus an AC run of the Vctrl port of both tanks.
2. Settling run: transistor refbuf, PFD, pump, filter and bias, with the VCO and divider
   chain replaced by a phase integrator fitted to part 1 and the measured Vctrl load,
   started from the preset Vctrl with more than 500 ps of phase error. Gives the settled
   peak-to-peak phase error and the phase at which the loop rests.
3. Transistors alone, reference idle: the whole of txclk_top, to find the VCO frequency at
   the lock Vctrl and the time of fb's first edge after reset.
4. Transistors alone, ten reference cycles from a started lock, twice: with fb 100 ps later
   and 100 ps earlier than the resting phase. Gives the divide ratio of each run, the sign
   of the Vctrl correction from the difference of the two, and the supply power.
"""

import os
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import loopmeas as measure  # noqa: E402

# ------------------------------------------------------------------ settings

RATIO          = 32
REF_TARGET     = 153.125e6      # middle of the 150 to 156.25 MHz reference range
LAG            = 100e-12        # fb off its resting phase in the transistor runs
START_LAG      = 800e-12        # fb behind ref at the start of the settling run
SETTLE_TIME    = 8e-6           # settling run length
WINDOW_MARGIN  = 0.35           # pump compliance edge from either rail
FIT_POINTS     = 5
FIT_STOP       = 14e-9          # VCO fit run length
FIT_FROM       = 6e-9           # amplitude settled by then
RESET_RELEASE  = 4e-9
SETTLED_FROM   = 2e-9           # VCO amplitude settled after its start kick
STEP_FAST      = 4e-12          # 50 steps a 5 GHz cycle
STEP_SLOW      = 100e-12        # PFD and pump edges set the step, not this cap
DAC_MID        = "100000"       # duty DAC at zero offset

SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"


class BenchError(Exception):
    pass


# ------------------------------------------------------------------ runs

class Runner:
    def __init__(self, folder, header, netlist, root):
        self.folder, self.header, self.netlist, self.root = Path(folder), header, netlist, Path(root)
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / ".spiceinit").write_text(SPICEINIT)
        self.cpu = {}

    def includes(self):
        return "\n".join([
            f".include {self.header}",
            f".include {self.netlist}",
            f".include {self.root / 'spice' / 'coil_vco.spice'}",
            f".include {self.root / 'spice' / 'coil_dilfd.spice'}",
            f".include {self.root / 'spice' / 'txclk_top.spice'}",
        ])

    def run(self, name, body, control, stage):
        """Runs one deck and returns its log; any ngspice error is fatal."""
        deck = self.folder / f"{name}.sp"
        deck.write_text(f"* {name}\n{self.includes()}\n{body}\n.control\nset wr_singlescale\nset wr_vecnames\n"
                        f"option numdgt=12\n{control}\n.endc\n.end\n")
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, capture_output=True, text=True)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        self.cpu[stage] = self.cpu.get(stage, 0.0) + (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
        log = result.stdout + result.stderr
        (self.folder / f"{name}.log").write_text(log)
        bad = [line for line in log.splitlines()
               if any(word in line.lower() for word in ("error", "timestep too small", "singular matrix", "aborted", "no such vector"))]
        if result.returncode != 0 or bad:
            raise BenchError(f"ngspice failed on {deck}: {bad[:3] or result.returncode}")
        return log


def bits(code, width=3):
    return ["vdd" if code >> bit & 1 else "0" for bit in reversed(range(width))]


# ------------------------------------------------------------------ part 1: tuning fit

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
.options method=trap
"""


def vco_frequency(runner, code, control_voltage):
    name = f"fit_b{code}_v{int(round(control_voltage * 1000))}"
    runner.run(name, tank_deck(code, control_voltage),
               f"run\nwrdata {name}.txt v(vco_p) v(vco_n)", "fit")
    table = measure.read_table(runner.folder / f"{name}.txt", ["time", "v(vco_p)", "v(vco_n)"])
    edges = measure.crossings(table["time"], table["v(vco_p)"] - table["v(vco_n)"], 0.0)
    return measure.frequency(edges, start=FIT_FROM, least=20)


def vctrl_load(runner, code, control_voltage):
    """Capacitance of the two varactor networks at the Vctrl port, at 1 MHz."""
    band2, band1, band0 = bits(code)
    body = f"""
vsup vdd 0 {{vdd}}
vctl vctrl 0 dc {control_voltage:.6f} ac 1
xbias vdd 0 vdd ib_vco ib_dil ib_cml ib_ob icp_ref bias
xvco vdd 0 vctrl {band2} {band1} {band0} vco_p vco_n ib_vco vco
xlv vco_p vco_n vdd coil_vco
xdil vdd 0 vco_p vco_n vctrl {band2} {band1} {band0} dil_p dil_n dil_ct ib_dil dilfd
xld dil_p dil_n dil_ct coil_dilfd
rpr icp_ref 0 10k
.ac lin 1 1meg 1meg
"""
    runner.run("vctrl_ac", body, "run\nlet cload = -imag(i(vctl))/(2*pi*1e6)\nwrdata vctrl_ac.txt cload", "fit")
    lines = (runner.folder / "vctrl_ac.txt").read_text().split()
    try:
        value = float(lines[-1])
    except (ValueError, IndexError):
        raise BenchError("vctrl_ac.txt holds no capacitance") from None
    if not 0 < value < 20e-12:
        raise BenchError(f"Vctrl load of {value:.4g} F is not a capacitance this port can have")
    return value


# ------------------------------------------------------------------ parts 3 and 4: transistors alone

def top_deck(code, lock_voltage, ref_start, ref_period, stop, supply):
    band2, band1, band0 = bits(code)
    dac = " ".join("vdd" if digit == "1" else "0" for digit in DAC_MID)
    if ref_start is None:
        reference = "vref refsrc 0 0"
    else:
        edge = 100e-12
        reference = (f"vref refsrc 0 pulse(0 {{vdd}} {ref_start:.6e} {edge:.3e} {edge:.3e} "
                     f"{ref_period / 2 - edge:.6e} {ref_period:.6e})")
    return f"""
vsup vdd 0 {{vdd}}
{reference}
rref refsrc ref_clk 50
vrst rstsrc 0 pwl(0 0 {RESET_RELEASE:.4e} 0 {RESET_RELEASE + 100e-12:.4e} {{vdd}})
rrst rstsrc rst_n 1k
xtop vdd 0 ref_clk rst_n vdd 0 {band2} {band1} {band0} vdd 0 {dac} 0 0 out_p out_n clk_logic fb2 q_duty q_hi q_lo vctrl txclk_top
cop out_p 0 50f
con out_n 0 50f
.ic v(vctrl)={lock_voltage:.6f} v(xtop.vco_p)={supply + 0.1:.4f} v(xtop.vco_n)={supply - 0.1:.4f}
+ v(xtop.dil_p)=1.0 v(xtop.dil_n)=0.8 v(xtop.cml_p)=1.6 v(xtop.cml_n)=1.4
.tran {STEP_FAST} {stop:.6e} 0 {STEP_FAST}
.options method=trap
"""


TOP_VECTORS = ["v(xtop.vco_p)", "v(xtop.vco_n)", "v(xtop.ref)", "v(xtop.fb)", "v(vctrl)", "v(xtop.xlpf.rc)", "i(vsup)"]


def run_top(runner, name, deck):
    runner.run(name, deck, f"run\nwrdata {name}.txt {' '.join(TOP_VECTORS)}", "transistors")
    return measure.read_table(runner.folder / f"{name}.txt", ["time"] + TOP_VECTORS)


# ------------------------------------------------------------------ part 2: settling run

def settle_deck(controls, frequencies, load, lock_phase, ref_start, ref_period, preset_voltage):
    points = ", ".join(f"{v:.5f}, {f / RATIO:.6e}" for v, f in zip(controls, frequencies))
    center = 1 / ref_period
    edge = 100e-12
    return f"""
vsup vdd 0 {{vdd}}
vref refsrc 0 pulse(0 {{vdd}} {ref_start:.6e} {edge:.3e} {edge:.3e} {ref_period / 2 - edge:.6e} {ref_period:.6e})
rref refsrc ref_clk 50
xbias vdd 0 vdd ib_vco ib_dil ib_cml ib_ob icp_ref bias
xrefbuf vdd 0 ref_clk ref refbuf
xpfd vdd 0 ref fb up dn pfd
xcp vdd 0 up dn vdd 0 icp_ref vctrl cp
xlpf vctrl 0 lpf
xpre vdd 0 0 vctrl vref_lo vref_hi vpreset
rib1 ib_vco 0 10k
rib2 ib_dil 0 10k
rib3 ib_cml 0 10k
rib4 ib_ob 0 10k
* measured load of both varactor networks
cvar vctrl 0 {load:.5e}
* fitted oscillator and divide-by-{RATIO}: excess phase of fb, in cycles
bexcess 0 excess i = (pwl(v(vctrl), {points}) - {center:.6e}) * 1e-9
cexcess excess 0 1e-9
rexcess excess 0 1e12
bfb fbsrc 0 v = {{vdd}} * 0.5 * (1 + tanh(sin(2 * pi * ({center:.6e} * time + v(excess))) / 0.02))
rfb fbsrc fb 100
cfb fb 0 5f
.ic v(vctrl)={preset_voltage:.5f} v(excess)={lock_phase:.6f}
.tran {STEP_SLOW} {SETTLE_TIME:.4e} 0 {STEP_SLOW}
.options method=trap
"""


# ------------------------------------------------------------------ bench

def main():
    plot = os.environ.get("LOOP_PLOT")
    try:
        folder, header, netlist = (os.environ[name] for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
        supply = float(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        raise BenchError(f"{missing} is not set; run this through signoff") from None
    root = Path(__file__).resolve().parent.parent
    runner = Runner(folder, header, netlist, root)
    target = RATIO * REF_TARGET
    preset = supply / 2
    low, high = WINDOW_MARGIN, supply - WINDOW_MARGIN

    # part 1
    code, searched = measure.search_band(lambda trial: vco_frequency(runner, trial, preset), target)
    controls = list(np.linspace(low, high, FIT_POINTS))
    frequencies = [vco_frequency(runner, code, v) for v in controls]
    gain = (frequencies[-1] - frequencies[0]) / (controls[-1] - controls[0])
    lock_voltage = measure.crossing_of_curve(controls, frequencies, target)
    load = vctrl_load(runner, code, lock_voltage)
    for trial, found in sorted(searched.items()):
        print(f"search band {trial}: {found / 1e9:.4f} GHz at the preset Vctrl")

    # part 2: settling run, which also gives the phase offset at which the loop rests
    delay = refbuf_delay(runner)
    settle_ref_start = 2e-9
    settle_period = 1 / REF_TARGET
    lock_phase = 1 - (settle_ref_start + delay + START_LAG) / settle_period
    runner.run("settle", settle_deck(controls, frequencies, load, lock_phase, settle_ref_start, settle_period, preset),
               "run\nwrdata settle.txt v(ref) v(fb) v(vctrl)", "settling")
    settle = measure.read_table(runner.folder / "settle.txt", ["time", "v(ref)", "v(fb)", "v(vctrl)"])
    ref_s = measure.crossings(settle["time"], settle["v(ref)"], supply / 2)
    fb_s = measure.crossings(settle["time"], settle["v(fb)"], supply / 2)
    errors = measure.phase_errors(ref_s, fb_s)[:-1]
    settled = measure.settled_pp(errors, 10)
    rest = float(np.mean(errors[-10:]))
    start_error = abs(errors[0])
    if plot:
        plot_settling(plot, settle, ref_s, errors, supply)

    # part 3: find fb's first edge with the reference idle
    ref_guess = 1 / REF_TARGET
    idle = run_top(runner, "top_idle", top_deck(code, lock_voltage, None, ref_guess, RESET_RELEASE + 8e-9, supply))
    fb_edges = measure.crossings(idle["time"], idle["v(xtop.fb)"], supply / 2)
    fb_edges = fb_edges[fb_edges > RESET_RELEASE]
    if fb_edges.size == 0:
        raise BenchError("fb has no rising edge after reset release: the divider chain does not run")

    # the first fb edge starts a down pulse that nothing ends, so the frequency is taken before it
    vco_edges = measure.crossings(idle["time"], idle["v(xtop.vco_p)"] - idle["v(xtop.vco_n)"], 0.0)
    started = measure.frequency(vco_edges[vco_edges < fb_edges[0]], start=SETTLED_FROM, least=10)
    ref_period = RATIO / started
    if not 1 / 156.25e6 <= ref_period <= 1 / 150e6:
        raise BenchError(f"started VCO at {started / 1e9:.4f} GHz needs a reference outside 150 to 156.25 MHz")
    if measure.crossings(idle["time"], idle["v(xtop.ref)"], supply / 2).size:
        raise BenchError("ref moved while the reference source was idle")

    # part 4: ten cycles from a started lock, once with fb later and once earlier than where
    # the loop rests, so that the sign comes from the difference and not from the resting phase
    cycles = 10
    first_fb = fb_edges[0]
    runs = {}
    for name, shift in (("late", LAG), ("early", -LAG)):
        ref_start = first_fb - rest - shift - delay
        stop = max(first_fb, ref_start) + (cycles + 0.6) * ref_period
        table = run_top(runner, f"top_{name}", top_deck(code, lock_voltage, ref_start, ref_period, stop, supply))
        t = table["time"]
        vco = measure.crossings(t, table["v(xtop.vco_p)"] - table["v(xtop.vco_n)"], 0.0)
        ref = measure.crossings(t, table["v(xtop.ref)"], supply / 2)
        fb = measure.crossings(t, table["v(xtop.fb)"], supply / 2)
        fb = fb[fb > RESET_RELEASE]
        if ref.size < cycles:
            raise BenchError(f"{ref.size} ref edges in the {name} run, {cycles} needed")
        filter_node = table["v(xtop.xlpf.rc)"]
        runs[name] = {
            "ratio": measure.divide_ratio(vco, fb, cycles),
            "lag": float(np.mean(measure.phase_errors(ref[:cycles], fb))),
            "change": float(filter_node[t >= ref[cycles - 1]][0] - filter_node[t >= min(ref[0], fb[0]) - 0.2e-9][0]),
            "power": measure.mean_power(t, -table["i(vsup)"], supply, ref[cycles - 5], ref[cycles - 1]),
            "span": float(t[-1]),
        }
    late, early = runs["late"], runs["early"]
    sign = measure.correction_sign(late["lag"] - early["lag"], late["change"] - early["change"], gain)

    # figures
    rate = runner.cpu["transistors"] / (late["span"] + early["span"] + float(idle["time"][-1]))
    print(f"band = {code}")
    print(f"fref_mhz = {1e-6 / ref_period:.4f}")
    print(f"fvco_started_ghz = {started / 1e9:.5f}")
    print(f"lock_vctrl_v = {lock_voltage:.4f}")
    print(f"kvco_mhz_per_v = {gain / 1e6:.2f}")
    print(f"vctrl_load_pf = {load * 1e12:.4f}")
    print(f"rest_offset_ps = {rest * 1e12:.2f}")
    for name, run in runs.items():
        print(f"lag_{name}_ps = {run['lag'] * 1e12:.2f}")
        print(f"c1_change_{name}_mv = {run['change'] * 1e3:.4f}")
        print(f"divide_ratio = {run['ratio']:.4f}")
    print(f"correction_sign = {sign}")
    print(f"power_mw = {late['power'] * 1e3:.3f}")
    print(f"start_error_ps = {start_error * 1e12:.1f}")
    print(f"settled_pp_ps = {settled * 1e12:.3f}")
    print(f"cpu_fit_s = {runner.cpu['fit']:.1f}")
    print(f"cpu_transistors_s = {runner.cpu['transistors']:.1f}")
    print(f"cpu_settling_s = {runner.cpu['settling']:.1f}")
    print(f"transistor_settle_cpu_min_estimate = {rate * SETTLE_TIME / 60:.0f}")


def refbuf_delay(runner):
    """Delay of the reference receiver from its source's 50% point to ref, with the PFD as load."""
    edge, start = 100e-12, 1e-9
    body = f"""
vsup vdd 0 {{vdd}}
vref refsrc 0 pulse(0 {{vdd}} {start:.3e} {edge:.3e} {edge:.3e} 3e-9 6.4e-9)
rref refsrc ref_clk 50
xrefbuf vdd 0 ref_clk ref refbuf
xpfd vdd 0 ref 0 up dn pfd
.tran 2p 3e-9 0 2p
.options method=trap
"""
    runner.run("refbuf_delay", body, "run\nwrdata refbuf_delay.txt v(refsrc) v(ref)", "fit")
    table = measure.read_table(runner.folder / "refbuf_delay.txt", ["time", "v(refsrc)", "v(ref)"])
    supply = float(os.environ["SIGNOFF_VDD"])
    source = measure.crossings(table["time"], table["v(refsrc)"], supply / 2)
    out = measure.crossings(table["time"], table["v(ref)"], supply / 2)
    if source.size == 0 or out.size == 0:
        raise BenchError("the reference receiver did not switch")
    return float(out[0] - source[0])


def plot_settling(path, settle, ref_edges, errors, supply):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.8))
    top.plot(settle["time"] * 1e6, settle["v(vctrl)"], linewidth=0.8)
    top.set_ylabel("Vctrl (V)")
    bottom.plot(ref_edges[:errors.size] * 1e6, errors * 1e12, linewidth=0.8)
    bottom.set_ylabel("fb - ref (ps)")
    bottom.set_xlabel("time (us)")
    top.set_title(f"Settling run, typical corner, {supply:.2f} V (generated by make plots)", fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=90)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
