#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# loop.py   Closed-loop lock bench of the transmit clock
# ---------------------------------------------------------------------------

import math
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import fits  # noqa: E402
import loopmeas as measure  # noqa: E402
import modelparams  # noqa: E402
import modelsim  # noqa: E402
import spur  # noqa: E402
from spicerun import FAILURE_WORDS, BenchError, Runner, bits  # noqa: E402

# ------------------------------------------------------------------ settings

RATIO          = 32
REF_TARGET     = 153.125e6      # middle of the 150 to 156.25 MHz reference range
EDGE           = 100e-12        # reference source rise and fall
LAG            = 100e-12        # fb off the model's resting phase in the transistor run
START_LAG      = 540e-12        # fb behind ref at the start of the settling run, 500 at least
REF_START      = 2e-9           # first reference edge of the settling run
REST_DRIFT     = 0.05e-12       # phase drift a cycle that counts as rest
REST_CYCLES    = 10             # cycles over which the drift is taken
REST_WINDOWS   = 3              # successive windows at rest; a 20-cycle stall passed two at tt
FIRST_CHECK    = 40             # reference cycles before the first rest check
CHECK_CYCLES   = 5              # reference cycles between rest checks
SETTLE_LIMIT   = 500            # cycles after which the step is taken without rest
PHASE_STEP     = 200e-12        # reference later by this much
RESPONSE_TIME  = 0.45e-6        # step response recorded and compared
CYCLES         = 10             # reference cycles of the transistor run
RESET_RELEASE  = 4e-9
SETTLED_FROM   = 2e-9           # VCO amplitude settled after its start kick
IDLE_AFTER     = 3.2e-9         # fb's first edge comes within this of reset release
STEP_FAST      = 4e-12          # 50 steps a 5 GHz cycle
STEP_SLOW      = 50e-12         # a 100 ps cap moved the resting phase by 20 ps and let it wander
SETTLE_TRTOL   = 1              # ngspice's default is 7
DAC_MID        = "100000"       # duty DAC at zero offset
ALONG_BAND     = (0, 2, 6, 8)   # tuning grid points measured on the lock band, with the preset one
MODEL_RELEASE  = 10e-9
MODEL_SETTLE   = 15e-6          # model lock, band forced, from reset release
REGISTER_WRITE = 60e-9          # after the logic's reset synchroniser, before its start wait ends
BAND_REGISTER  = 1
CTRL_REGISTER  = 0
CTRL_MANUAL    = 0b0011         # enable, manual band
ICP_CODE       = 2              # icp1 high, icp0 low, as the benches tie the trim


# ------------------------------------------------------------------ part 1: fits on the lock band

class LockFit:
    """The lock band's tuning table, the lock point and the model's parameter set."""


def lock_fits(runner, supply):
    """The model's fit runs, on the band that a 3-step binary search picks at the preset Vctrl."""
    volts, middle = fits.grid(supply), fits.GRID_POINTS // 2
    target = RATIO * REF_TARGET
    pool = fits.Pool()
    tanks = {}

    def at_preset(code):
        tanks[code, middle] = fits.tank(runner, code, volts[middle])
        return tanks[code, middle]["freq"]

    # band search at the preset Vctrl, then the pump and the lock band along Vctrl
    code, searched = measure.search_band(at_preset, target)
    pump_job = pool.submit(fits.pump, runner, supply)
    point = tanks[code, middle]
    clock_job = pool.submit(fits.clocks, runner, supply, point["freq"] / 4, point["cml_amplitude"], point["cml_common"])
    passive_job = pool.submit(fits.passives, runner, supply / 2)
    jobs = {index: pool.submit(fits.tank, runner, code, volts[index]) for index in ALONG_BAND}
    free = pool.submit(fits.dilfd_free, runner, code, volts[middle])
    known = {index: job.result()["freq"] for index, job in jobs.items()}
    known[middle] = point["freq"]
    row = fits.complete_row(volts, known)
    lock_voltage = measure.crossing_of_curve(volts, row, target)
    network_job = pool.submit(fits.networks, runner, supply, [(code, lock_voltage)], "network_lock")
    delays = fits.gain_delays(runner, supply)
    network = network_job.result()[0]
    moving_job = pool.submit(fits.moving_gain, runner, supply, lock_voltage, delays, network)

    fit = LockFit()
    fit.code, fit.searched, fit.volts, fit.row = code, searched, volts, row
    fit.lock_voltage = lock_voltage
    fit.kvco = fits.local_gain(volts, row, lock_voltage)
    fit.point, fit.pump = point, pump_job.result()
    fit.clocks, fit.passives = clock_job.result(), passive_job.result()
    fit.network = network
    fit.moving = moving_job.result()
    fit.ratio = 2 * free.result() / point["freq"]
    fit.params = lock_parameters(fit, supply)
    fit.table_v = np.asarray(fit.params["vtune_v"])
    fit.table_hz = np.asarray(fit.params["vco_hz"][code])
    return fit


def lock_parameters(fit, supply):
    """The model's parameter set on the lock band.

    Only the searched bands are measured at the preset Vctrl, and only the lock band along it;
    each other band's row is the lock band's, scaled to a mid-point frequency interpolated
    geometrically between the measured ones. The model runs with its band forced to the lock
    band, so those rows are never read. The DILFD's rows follow the VCO's at the ratio measured
    at the preset Vctrl on the lock band. The comparators, the duty path, the bias start and the
    DILFD's locking range do not enter the step response and keep their nominal values.
    """
    volts, middle, code = fit.volts, fits.GRID_POINTS // 2, fit.code
    measured = sorted(fit.searched)
    logs = np.log([fit.searched[band] for band in measured])
    slope = (logs[-1] - logs[0]) / (measured[-1] - measured[0])
    rows = []
    for band in range(modelparams.BANDS):
        if band == code:
            rows.append(fit.row)
            continue
        if band in fit.searched:
            mid = fit.searched[band]
        elif measured[0] < band < measured[-1]:
            mid = math.exp(np.interp(band, measured, logs))
        else:
            nearest = min(measured, key=lambda other: abs(other - band))
            mid = fit.searched[nearest] * math.exp(slope * (band - nearest))
        rows.append(fits.shifted(fit.row, middle, mid))
    vco = np.array(rows)
    dilfd = vco * fit.ratio / 2

    params, fit.network_fit_error = fits.loop_parameters(supply, fit.pump, fit.clocks, fit.passives, fit.point,
                                                         fit.network, volts, vco, dilfd, fit.moving["gain"])
    params["fref_hz"] = REF_TARGET
    return modelparams.check(params)


# ------------------------------------------------------------------ ngspice runs

class Session:
    """One ngspice in pipe mode, which the bench stops, alters and resumes."""

    def __init__(self, runner, name, body, stage):
        self.runner, self.name, self.stage = runner, name, stage
        self.folder = runner.folder
        (self.folder / f"{name}.sp").write_text(f"* {name}\n{runner.includes()}\n{body}\n.end\n")
        self.log = open(self.folder / f"{name}.log", "w")
        self.process = subprocess.Popen(["ngspice", "-p", f"{name}.sp"], cwd=self.folder, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        self.count = 0
        self.send("set noaskquit", "set wr_singlescale", "set wr_vecnames", "option numdgt=12")

    def send(self, *commands):
        """Sends commands and waits until ngspice has carried out all of them."""
        self.count += 1
        marker = f"@@{self.count}"
        self.process.stdin.write("\n".join(commands) + f"\necho {marker}\n")
        self.process.stdin.flush()
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.close()
                raise BenchError(f"ngspice ended during {commands} in {self.name}")
            self.log.write(line)
            if line.strip().endswith(marker):
                return
            if any(word in line.lower() for word in FAILURE_WORDS):
                self.close()
                raise BenchError(f"ngspice failed on {self.name}: {line.strip()}")

    def table(self, name, vectors):
        path = self.folder / f"{name}.txt"
        path.unlink(missing_ok=True)
        self.send(f"wrdata {name}.txt {' '.join(vectors)}")
        return measure.read_table(path, ["time"] + vectors)

    def close(self):
        if self.log.closed:
            return
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.close()
        except (BrokenPipeError, ValueError):
            pass
        self.log.write(self.process.stdout.read())
        _, _, usage = os.wait4(self.process.pid, 0)
        self.runner.charge(self.stage, usage)
        self.log.close()


# ------------------------------------------------------------------ reference source

def clock_pwl(edges, period):
    """PWL text of a clock whose rises start at edges, high for half a period."""
    points = ["0 0"]
    for start in edges:
        points += [f"{start:.6e} 0", f"{start + EDGE:.6e} {{vdd}}",
                   f"{start + period / 2:.6e} {{vdd}}", f"{start + period / 2 + EDGE:.6e} 0"]
    lines = [" ".join(points[i:i + 8]) for i in range(0, len(points), 8)]
    return "pwl(" + "\n+ ".join(lines) + ")"


def stepped_clock(start, period, step):
    """Reference source that moves later by step once the bench raises its select node.

    The select may move only while both clocks are low, so that the source never jumps.
    """
    width = period / 2 - EDGE
    return f"""vref_on ref_on 0 pulse(0 {{vdd}} {start:.6e} {EDGE:.3e} {EDGE:.3e} {width:.6e} {period:.6e})
vref_late ref_late 0 pulse(0 {{vdd}} {start + step:.6e} {EDGE:.3e} {EDGE:.3e} {width:.6e} {period:.6e})
vselect select 0 0
bref refsrc 0 v = v(select) > 0.5 ? v(ref_late) : v(ref_on)"""


def quiet_time(start, period, step, cycle):
    """Middle of the stretch of a cycle in which both clocks of stepped_clock are low."""
    return start + cycle * period + 0.5 * (1.5 * period + EDGE + step)


def receiver_delays(runner, period):
    """Delay of the reference receiver from its source's 50% point to ref, with the PFD as load,
    and of a second receiver from the rising mid-level crossing of a sine at the reference
    frequency, as the settling run's fb is made.

    Both are taken on the second cycle. On the first, the sine starts partway up from its
    operating point, and the fb receiver came out 11 ps faster at tt than on a sine that has
    run a whole cycle, as it has in the settling run.
    """
    start = 1e-9
    body = f"""
vsup vdd 0 {{vdd}}
vref refsrc 0 pulse(0 {{vdd}} {start:.3e} {EDGE:.3e} {EDGE:.3e} {period / 2 - EDGE:.6e} {period:.6e})
rref refsrc ref_clk 50
xrefbuf vdd 0 ref_clk ref refbuf
bfb fbsine 0 v = {{vdd}} * 0.5 * (1 + sin(2 * pi * {1 / period:.6e} * (time - {start:.3e})))
xfbbuf vdd 0 fbsine fb refbuf
xpfd vdd 0 ref fb up dn pfd
.tran 2p {start + period + 1.5e-9:.6e} 0 2p
.options method=trap
"""
    runner.run("receivers", body, "run\nwrdata receivers.txt v(refsrc) v(ref) v(fbsine) v(fb)", "fit")
    table = measure.read_table(runner.folder / "receivers.txt", ["time", "v(refsrc)", "v(ref)", "v(fbsine)", "v(fb)"])
    supply = float(os.environ["SIGNOFF_VDD"])
    second = start + 0.5 * period
    edges = [measure.crossings(table["time"], table[name], supply / 2)
             for name in ("v(refsrc)", "v(ref)", "v(fbsine)", "v(fb)")]
    edges = [found[found > second] for found in edges]
    if any(found.size == 0 for found in edges):
        raise BenchError("a receiver did not switch on the second cycle")
    source, ref, sine, fb = (float(found[0]) for found in edges)
    return ref - source, fb - sine


# ------------------------------------------------------------------ part 2: model

def model_step(fit, folder):
    """The model's response to the same reference step from lock, its band forced to the lock band."""
    period = 1 / REF_TARGET
    step_at = (math.floor((MODEL_RELEASE + MODEL_SETTLE) / period) + 0.5) * period
    values = dict(fit.params, ref_phase_s=0.0, ref_step_at_s=step_at, ref_step_s=PHASE_STEP, ref_step_hz=0.0)
    vvp = modelsim.compile(folder)
    trace = modelsim.run(values, REF_TARGET, step_at - MODEL_RELEASE + RESPONSE_TIME + 2 * period, folder,
                         plusargs=[f"+release={MODEL_RELEASE:.9e}"], vvp=vvp, name="step",
                         registers=[(REGISTER_WRITE, BAND_REGISTER, fit.code),
                                    (REGISTER_WRITE, CTRL_REGISTER, CTRL_MANUAL)])
    boundary = step_at + fit.params["ref_delay_s"]
    ref = trace.ref_s[trace.ref_s < trace.fb_s[-1] + 0.5 * period]
    before = np.flatnonzero(ref < boundary)[-REST_CYCLES:]
    if before.size < REST_CYCLES or np.any(trace.lock[before] != 1) or np.any(trace.band[before] != fit.code):
        raise BenchError(f"the model is not locked on band {fit.code} before the phase step")
    if trace.dil_errors:
        raise BenchError(f"the model's DILFD left its locking range {trace.dil_errors} times")
    time, response, rest, spread = measure.step_response(ref, trace.fb_s, boundary, REST_CYCLES)
    return {"time": time, "response": response, "rest": rest, "settled_pp": spread,
            "drift": measure.drift(trace.errors_s[before], REST_CYCLES),
            "rest_vctrl": float(np.mean(trace.vctrl[before]))}


# ------------------------------------------------------------------ part 3: settling run

def settle_deck(code, table_v, table_hz, lock_phase, period, start_voltage, stop, coils):
    band = " ".join(bits(code))
    points = ", ".join(f"{v:.5f}, {f / RATIO:.6e}" for v, f in zip(table_v, table_hz))
    center = 1 / period
    return f"""
* The coils keep their resistance and substrate branches with the inductance
* shorted, which is under 8 ohm below 1 GHz against the varactor networks'
* kilohms. Left in, the idle tanks ring after every pump edge.
{coils}
vsup vdd 0 {{vdd}}
{stepped_clock(REF_START, period, PHASE_STEP)}
rref refsrc ref_clk 50
xbias vdd 0 vdd ib_vco ib_dil ib_cml ib_ob icp_ref bias
rib1 ib_vco 0 10k
rib2 ib_dil 0 10k
rib3 ib_cml 0 10k
rib4 ib_ob 0 10k
xrefbuf vdd 0 ref_clk ref refbuf
xpfd vdd 0 ref fb up dn pfd
xcp vdd 0 up dn vdd vdd 0 icp_ref vctrl cp
xlpf vctrl 0 lpf
xpre vdd 0 0 vctrl vref_lo vref_hi vpreset

* both tanks, tails off so that only their varactor networks act on Vctrl
xvco vdd 0 vctrl {band} vco_p vco_n 0 vco
xlv vco_p vco_n vdd coil_vco_shorted
xdil vdd 0 vco_p vco_n vctrl {band} dil_p dil_n dil_ct 0 dilfd
xld dil_p dil_n dil_ct coil_dilfd_shorted

* fitted oscillator and divide-by-{RATIO} on the VCO's tuning node: excess phase of fb, in cycles
bexcess 0 excess i = (pwl(v(xvco.vtune), {points}) - {center:.6e}) * 1e-9
cexcess excess 0 1e-9
rexcess excess 0 1e12

* A sine crosses mid-level where the solver's straight steps put it; a sharp ideal edge
* is placed only to within a step, which quantizes the detector. A receiver squares it.
bfb fbsine 0 v = {{vdd}} * 0.5 * (1 + sin(2 * pi * ({center:.6e} * time + v(excess))))
xfbbuf vdd 0 fbsine fb refbuf

* Both detector flops start clear. Left to the operating point, one may start set, and the
* first reference edge then ends its pulse and pairs each fb edge with the next cycle's.
.ic v(vctrl)={start_voltage:.6f} v(xlpf.rc)={start_voltage:.6f} v(excess)={lock_phase:.6f}
+ v(xpfd.xflop_up.sa)=0 v(xpfd.xflop_dn.sa)=0
.save v(refsrc) v(fbsine) v(vctrl) v(xlpf.rc)

* At ngspice's default truncation tolerance the pump's charge per cycle came out up to 7 fC
* (about 20 ps of phase) off at ff, and the loop rested wherever that error balanced it.
.tran {STEP_SLOW} {stop:.6e} 0 {STEP_SLOW}
.options method=trap klu trtol={SETTLE_TRTOL}
"""


def settle_errors(table, supply, ref_delay, fb_delay, before):
    """ref and fb edges referred to the PFD, ref edges before the given time, and their phase errors.

    Each edge at the PFD is moved by up to 5 ps by the other input's switching when the two
    come together, and is placed only to within a solver step. The phase error is therefore
    taken between the source and the sine, referred to the PFD by each receiver's own delay.
    """
    ref = measure.crossings(table["time"], table["v(refsrc)"], supply / 2) + ref_delay
    fb = measure.crossings(table["time"], table["v(fbsine)"], supply / 2) + fb_delay
    ref = ref[ref < before]
    return ref, fb, measure.phase_errors(ref, fb)


def start_offset(fit):
    """Offset from lock of C1 and Vctrl that leaves the filter's slow pole unexcited by the pull-in.

    A start at lock with fb late pumps about 10 mV into C1 during the pull-in, which then drains
    with a time constant of over a microsecond, and the loop drifts by 0.05 to 0.2 ps a cycle
    for microseconds. The offset comes from the linear loop with the fitted pump, filter, Vctrl
    network and VCO gain.
    """
    pump = 0.5 * (fit.pump["icp_up"][ICP_CODE] + fit.pump["icp_dn"][ICP_CODE])
    matrix = measure.loop_matrix(pump, fit.kvco, RATIO, REF_TARGET, fit.passives["r"], fit.passives["c1"],
                                 fit.params["net_c0_f"], fit.params["net_branches"], fit.params["net_vco_branch"])
    return measure.slow_free_start(matrix, START_LAG)


def settling(runner, fit, supply, ref_delay, fb_delay, start_voltage):
    """From C1 and Vctrl at start_voltage with fb more than 500 ps late, to rest, then a reference
    phase step in the same run.

    The oscillators and the divider chain are the fitted phase integrator; everything else on
    the path from the reference to Vctrl, both varactor networks included, is on transistors.
    """
    period = 1 / REF_TARGET
    arrival = EDGE / 2 + ref_delay
    lock_phase = 1 - (REF_START + arrival + START_LAG - fb_delay) / period
    if not 0 < lock_phase < 1:
        raise BenchError(f"the start lag cannot be placed in the first cycle (phase {lock_phase:.3f})")
    limit = quiet_time(REF_START, period, PHASE_STEP, SETTLE_LIMIT)
    stop = limit + RESPONSE_TIME + 3 * period
    coils = "\n".join(spur.shorted_coil((runner.root / "spice" / f"{name}.spice").read_text(), name)
                      for name in ("coil_vco", "coil_dilfd"))
    deck = settle_deck(fit.code, fit.table_v, fit.table_hz, lock_phase, period, start_voltage, stop, coils)
    vectors = ["v(refsrc)", "v(fbsine)"]
    session = Session(runner, "settle", deck, "settling")
    try:
        # rest checks in the quiet stretch of a cycle, then the step there
        cycle = FIRST_CHECK
        session.send(f"stop when time > {quiet_time(REF_START, period, PHASE_STEP, cycle):.9e}", "run")
        while True:
            quiet = quiet_time(REF_START, period, PHASE_STEP, cycle)
            table = session.table("settle_check", vectors)
            if table["time"][-1] < quiet:
                raise BenchError(f"the settling run ended at {table['time'][-1] * 1e6:.3f} us, before its rest check")
            _, _, errors = settle_errors(table, supply, ref_delay, fb_delay, quiet)
            if measure.at_rest(errors, REST_DRIFT, REST_CYCLES, REST_WINDOWS) or cycle >= SETTLE_LIMIT:
                break
            cycle += CHECK_CYCLES
            session.send("delete all", f"stop when time > {quiet_time(REF_START, period, PHASE_STEP, cycle):.9e}",
                         "resume")
        step_at = float(table["time"][-1])
        end = step_at + RESPONSE_TIME + 2.5 * period
        session.send("alter vselect dc = 1", "delete all", f"stop when time > {end:.9e}", "resume")
        table = session.table("settle", vectors + ["v(vctrl)", "v(xlpf.rc)"])
    finally:
        session.close()
    if table["time"][-1] < end:
        raise BenchError(f"the settling run ended at {table['time'][-1] * 1e6:.3f} us, before its step response")

    ref, fb, errors = settle_errors(table, supply, ref_delay, fb_delay, end - 1.5 * period)
    boundary = step_at + ref_delay
    across = np.diff(ref[np.searchsorted(ref, boundary) - 1:][:2])
    if across.size != 1 or abs(across[0] - period - PHASE_STEP) > 1e-12:
        raise BenchError("the reference did not take its phase step at the rest check")
    time, response, rest, spread = measure.step_response(ref, fb, boundary, REST_CYCLES)
    before = ref < boundary
    held = table["time"] < step_at
    return {
        "start_error": abs(float(errors[0])),
        "settled_pp": spread,
        "rest": rest,
        "drift": abs(measure.drift(errors[before], REST_CYCLES)),
        "cycles": cycle,
        "rest_at": step_at,
        "rest_vctrl": float(np.mean(table["v(vctrl)"][held & (table["time"] >= ref[before][-REST_CYCLES])])),
        "rest_c1": float(table["v(xlpf.rc)"][held][-1]),
        "time": time,
        "response": response,
        "table": table,
        "ref": ref,
        "errors": errors,
        "step_at": boundary,
        "span": float(table["time"][-1]),
    }


# ------------------------------------------------------------------ part 4: transistors alone

TOP_VECTORS = ["v(xtop.vco_p)", "v(xtop.vco_n)", "v(xtop.ref)", "v(xtop.fb)", "v(vctrl)", "v(xtop.xlpf.rc)", "i(vsup)"]


def top_deck(code, lock_voltage, reference, stop, supply):
    band2, band1, band0 = bits(code)
    dac = " ".join("vdd" if digit == "1" else "0" for digit in DAC_MID)
    return f"""
vsup vdd 0 {{vdd}}
{reference}
rref refsrc ref_clk 50
vrst rstsrc 0 pwl(0 0 {RESET_RELEASE:.4e} 0 {RESET_RELEASE + 100e-12:.4e} {{vdd}})
rrst rstsrc rst_n 1k
xtop vdd 0 ref_clk rst_n vdd 0 vdd {band2} {band1} {band0} vdd 0 {dac} 0 0 out_p out_n clk_logic fb2 q_duty q_hi q_lo vctrl txclk_top
cop out_p 0 50f
con out_n 0 50f
* Both detector flops start clear. Without this the operating point failed at ff for some
* lock voltages and fell back on a transient of many minutes.
.ic v(vctrl)={lock_voltage:.6f} v(xtop.vco_p)={supply + 0.1:.4f} v(xtop.vco_n)={supply - 0.1:.4f}
+ v(xtop.dil_p)=1.0 v(xtop.dil_n)=0.8 v(xtop.cml_p)=1.6 v(xtop.cml_n)=1.4
+ v(xtop.xpfd.xflop_up.sa)=0 v(xtop.xpfd.xflop_dn.sa)=0
.save {' '.join(TOP_VECTORS)}
.tran {STEP_FAST} {stop:.6e} 0 {STEP_FAST}
.options method=trap klu
"""


def run_top(runner, name, deck):
    runner.run(name, deck, f"run\nwrdata {name}.txt {' '.join(TOP_VECTORS)}", "transistors")
    return measure.read_table(runner.folder / f"{name}.txt", ["time"] + TOP_VECTORS)


def transistors(runner, fit, supply, rest, rest_vctrl, ref_delay):
    """The reference-idle run, then ten cycles with fb late for five and early for five, both from
    the model's rest."""
    idle = run_top(runner, "top_idle", top_deck(fit.code, rest_vctrl, "vref refsrc 0 0",
                                               RESET_RELEASE + IDLE_AFTER, supply))
    fb_edges = measure.crossings(idle["time"], idle["v(xtop.fb)"], supply / 2)
    fb_edges = fb_edges[fb_edges > RESET_RELEASE]
    if fb_edges.size == 0:
        raise BenchError(f"fb has no rising edge within {IDLE_AFTER * 1e9:.1f} ns of reset release")
    if measure.crossings(idle["time"], idle["v(xtop.ref)"], supply / 2).size:
        raise BenchError("ref moved while the reference source was idle")

    # the first fb edge starts a down pulse that nothing ends, so the frequency is taken before it
    vco_edges = measure.crossings(idle["time"], idle["v(xtop.vco_p)"] - idle["v(xtop.vco_n)"], 0.0)
    started = measure.frequency(vco_edges[vco_edges < fb_edges[0]], start=SETTLED_FROM, least=10)
    period = RATIO / started
    if not 1 / 156.25e6 <= period <= 1 / 150e6:
        raise BenchError(f"started VCO at {started / 1e9:.4f} GHz needs a reference outside 150 to 156.25 MHz")

    # Five cycles with fb later and five with it earlier than where the loop rests, so that the
    # sign comes from the difference and not from the resting phase.
    half = CYCLES // 2
    first_fb = fb_edges[0]
    ref_start = first_fb - rest - LAG - EDGE / 2 - ref_delay
    stop = max(first_fb, ref_start + EDGE / 2 + ref_delay) + CYCLES * period + 0.3e-9
    edges = measure.reference_edges(ref_start, period, CYCLES + 2, step_at=ref_start + (half - 0.5) * period,
                                    step=2 * LAG)
    table = run_top(runner, "top_ten", top_deck(fit.code, rest_vctrl,
                                                f"vref refsrc 0 {clock_pwl(edges, period)}", stop, supply))
    t = table["time"]
    vco = measure.crossings(t, table["v(xtop.vco_p)"] - table["v(xtop.vco_n)"], 0.0)
    ref = measure.crossings(t, table["v(xtop.ref)"], supply / 2)
    fb = measure.crossings(t, table["v(xtop.fb)"], supply / 2)
    fb = fb[fb > RESET_RELEASE]
    if ref.size < CYCLES:
        raise BenchError(f"{ref.size} ref edges in the ten-cycle run, {CYCLES} needed")
    errors = measure.phase_errors(ref[:CYCLES], fb)

    # The charge reaches C1 through R from the varactor networks on Vctrl, which hold it for tens
    # of nanoseconds, so C1 alone gives the early half much of the late half's charge.
    c1 = fit.passives["c1"]
    held = measure.network_charge(t, table["v(vctrl)"], fit.params["net_c0_f"], fit.params["net_branches"])

    def filter_at(time):
        return float(np.interp(time, t, table["v(xtop.xlpf.rc)"]))

    def charge(start, stop):
        return c1 * (filter_at(stop) - filter_at(start)) + float(np.interp(stop, t, held) - np.interp(start, t, held))

    start = min(ref[0], fb[0]) - 0.2e-9
    middle = 0.5 * (ref[half - 1] + ref[half])
    end = ref[CYCLES - 1] + 0.5 * period
    if end > t[-1]:
        raise BenchError("the ten-cycle run ends before the last cycle's charge is in")
    lag_late, lag_early = float(np.mean(errors[:half])), float(np.mean(errors[half:]))
    change_late, change_early = filter_at(middle) - filter_at(start), filter_at(end) - filter_at(middle)
    return {
        "idle": idle,
        "started": started,
        "period": period,
        "ratio": measure.divide_ratio(vco, fb, CYCLES),
        "lag_late": lag_late,
        "lag_early": lag_early,
        "change_late": change_late,
        "change_early": change_early,
        "gain_late": measure.charge_per_offset(charge(start, middle), lag_late, half),
        "gain_early": measure.charge_per_offset(charge(middle, end), lag_early, half),
        "power": measure.mean_power(t, -table["i(vsup)"], supply, ref[CYCLES - 5], ref[CYCLES - 1]),
        "span": float(t[-1]) + float(idle["time"][-1]),
    }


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
    cpu = {}

    def stage(name, since):
        now = fits.cpu_seconds()
        cpu[name] = now - since
        return now

    # part 1
    mark = fits.cpu_seconds()
    fit = lock_fits(runner, supply)
    ref_delay, fb_delay = receiver_delays(runner, 1 / REF_TARGET)
    for trial, found in sorted(fit.searched.items()):
        print(f"search band {trial}: {found / 1e9:.4f} GHz at the preset Vctrl")
    mark = stage("fit", mark)

    # part 2
    model = model_step(fit, Path(folder) / "model")
    stage("model", mark)

    # parts 3 and 4 side by side, both from the model's rest
    offset = start_offset(fit)
    with ThreadPoolExecutor(2) as pool:
        settle_job = pool.submit(settling, runner, fit, supply, ref_delay, fb_delay, model["rest_vctrl"] + offset)
        top_job = pool.submit(transistors, runner, fit, supply, model["rest"], model["rest_vctrl"], ref_delay)
        settle, run = settle_job.result(), top_job.result()
    if plot:
        plot_settling(plot, settle, supply)
    peak, rms = measure.response_difference(settle["time"], settle["response"], model["time"], model["response"],
                                            PHASE_STEP, RESPONSE_TIME)
    sign = measure.correction_sign(run["lag_late"] - run["lag_early"], run["change_late"] - run["change_early"],
                                   fit.kvco)

    # figures
    inside = settle["time"] <= RESPONSE_TIME
    model_inside = model["time"] <= RESPONSE_TIME
    rate = runner.cpu["transistors"] / run["span"]
    icp_up, icp_dn = fit.pump["icp_up"][ICP_CODE], fit.pump["icp_dn"][ICP_CODE]
    print(f"band = {fit.code}")
    print(f"fref_mhz = {1e-6 / run['period']:.4f}")
    print(f"fvco_started_ghz = {run['started'] / 1e9:.5f}")
    print(f"lock_vctrl_v = {fit.lock_voltage:.4f}")
    print(f"kvco_mhz_per_v = {fit.kvco / 1e6:.2f}")
    print(f"network_fit_error_pct = {100 * fit.network_fit_error:.2f}")
    print(f"preset_vctrl_v = {fit.passives['preset_v']:.4f}")
    print(f"start_offset_mv = {offset * 1e3:.3f}")
    print(f"start_vctrl_v = {model['rest_vctrl'] + offset:.4f}")
    print(f"start_error_ps = {settle['start_error'] * 1e12:.1f}")
    print(f"rest_cycles = {settle['cycles']}")
    print(f"rest_time_us = {settle['rest_at'] * 1e6:.3f}")
    print(f"rest_drift_ps_per_cycle = {settle['drift'] * 1e12:.4f}")
    print(f"rest_offset_ps = {settle['rest'] * 1e12:.2f}")
    print(f"rest_vctrl_v = {settle['rest_vctrl']:.4f}")
    print(f"rest_c1_v = {settle['rest_c1']:.4f}")
    print(f"settled_pp_ps = {settle['settled_pp'] * 1e12:.3f}")
    print(f"step_ps = {PHASE_STEP * 1e12:.0f}")
    print(f"step_window_ns = {RESPONSE_TIME * 1e9:.0f}")
    print(f"step_overshoot_ps = {settle['response'][inside].max() * 1e12:.2f}")
    print(f"model_rest_offset_ps = {model['rest'] * 1e12:.2f}")
    print(f"model_rest_vctrl_v = {model['rest_vctrl']:.4f}")
    print(f"model_rest_drift_ps_per_cycle = {abs(model['drift']) * 1e12:.4f}")
    print(f"model_settled_pp_ps = {model['settled_pp'] * 1e12:.3f}")
    print(f"model_step_overshoot_ps = {model['response'][model_inside].max() * 1e12:.2f}")
    print(f"model_error_rms_pct = {rms:.2f}")
    print(f"model_error_pct = {peak:.2f}")
    print(f"lag_late_ps = {run['lag_late'] * 1e12:.2f}")
    print(f"lag_early_ps = {run['lag_early'] * 1e12:.2f}")
    print(f"c1_change_late_mv = {run['change_late'] * 1e3:.4f}")
    print(f"c1_change_early_mv = {run['change_early'] * 1e3:.4f}")
    print(f"correction_late_fc_per_ps = {run['gain_late'] * 1e3:.4f}")
    print(f"correction_early_fc_per_ps = {run['gain_early'] * 1e3:.4f}")
    print(f"pump_gain_up_fc_per_ps = {icp_up * 1e3:.4f}")
    print(f"pump_gain_dn_fc_per_ps = {icp_dn * 1e3:.4f}")
    print(f"pump_moving_rest_ps = {fit.moving['rest'] * 1e12:.2f}")
    print(f"pump_moving_gain_fc_per_ps = {fit.moving['gain'] * 1e3:.4f}")
    print(f"pump_moving_ratio = {fits.pump_scale(fit.pump, fit.moving['gain']):.4f}")
    print(f"divide_ratio = {run['ratio']:.4f}")
    print(f"correction_sign = {sign}")
    print(f"power_mw = {run['power'] * 1e3:.3f}")
    print(f"cpu_fit_s = {cpu['fit']:.1f}")
    print(f"cpu_model_s = {cpu['model']:.1f}")
    print(f"cpu_settling_s = {runner.cpu['settling']:.1f}")
    print(f"cpu_transistors_s = {runner.cpu['transistors']:.1f}")
    print(f"cpu_total_s = {fits.cpu_seconds():.1f}")
    print(f"transistor_settle_cpu_min_estimate = {rate * settle['span'] / 60:.0f}")


def plot_settling(path, settle, supply):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    table, ref, errors = settle["table"], settle["ref"], settle["errors"]
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.8))
    top.plot(table["time"] * 1e6, table["v(vctrl)"], linewidth=0.8)
    top.set_ylabel("Vctrl (V)")
    bottom.plot(ref[:errors.size] * 1e6, errors * 1e12, linewidth=0.8)
    bottom.axvline(settle["step_at"] * 1e6, color="grey", linewidth=0.5)
    bottom.set_ylabel("fb - ref (ps)")
    bottom.set_xlabel("time (us)")
    top.set_title(f"Settling run and {PHASE_STEP * 1e12:.0f} ps reference step, typical corner, {supply:.2f} V "
                  "(generated by make plots)", fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=90)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError, modelsim.ModelError, ValueError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
