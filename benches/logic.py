#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# logic.py   Self-checking bench of the logic RTL
# ---------------------------------------------------------------------------
import os
import re
import resource
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import modelparams  # noqa: E402

ROOT  = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "logic"

# ------------------------------------------------------------------ settings

RELEASE_S      = 20e-9      # reset release after time zero
STEADY_S       = 3e-6       # lock must hold over this last stretch to count as steady
DAC_TOLERANCE  = 1          # codes, for a DAC code compared with another case
TARGET_COUNT   = 128        # fb2 edges in a search window on target
KEEP_COUNT     = 127        # least window count that keeps a trial bank bit

EXPECT_KEYS = {"lock", "steady_lock", "lock_by_us", "loss", "loss_by_us", "cal_fail", "cal_fail_by_cycles",
               "search_done", "band", "steps", "vctrl_in_window", "duty_done", "duty_fail", "dac", "dac_near_case",
               "model_errors"}
BENCH_KEYS  = {"fb2_low_from_reset", "fb2_stop_window", "writes"}
RESULT_KEYS = {"lock", "lock_first_us", "lock_held_us", "loss", "loss_first_us", "cal_fail", "cal_fail_cycles",
               "duty_fail", "search_done", "duty_done", "band", "dac", "count", "first_code", "steps", "vctrl",
               "dil_leaves", "unknowns", "steady_us"}
VCO_KEYS    = {"scale", "hold_above_v", "dead"}


class BenchError(Exception):
    """A check that could not run."""


class CaseError(Exception):
    """A case whose run stopped or printed no usable result, which counts as a miss."""


# ------------------------------------------------------------------ testbenches

RESET_TB = r"""
`timescale 1ns / 1ps

module logic_reset_tb;

  logic       clk_logic, rst_n, fb2, q_hi, q_lo, q_duty, reg_we;
  logic [3:0] reg_addr;
  logic [7:0] reg_wdata;
  wire  [7:0] reg_rdata;
  wire        en, preset, pump_en, clk_win, chop, lock;
  wire  [2:0] band;
  wire  [1:0] icp;
  wire  [5:0] dac;

  txclk_logic dut (.*);

  int         unknowns = 0;
  int         seed = 1;
  int         style;
  logic       checking = 1'b0;
  logic       clock_held = 1'b0;
  logic [9:0] seen = '0;
  string      names [10] = '{"reg_rdata", "en", "preset", "pump_en", "clk_win", "chop", "lock",
                             "band", "icp", "dac"};

  // ------------------------------------------------------------- clocks
  // clk_logic at 75 MHz, fb2 slightly faster so that the lock detector sees
  // a slow phase drift
  initial begin
    clk_logic = 1'b0;
    forever #6.667 clk_logic = clock_held ? 1'b0 : !clk_logic;
  end

  initial begin
    fb2 = 1'b0;
    #3.1;
    forever #6.6665 fb2 = !fb2;
  end

  // ------------------------------------------------------------- checks
  task automatic check(input string moment);
    logic [9:0] bad;
    bad = {$isunknown(reg_rdata), $isunknown(en), $isunknown(preset), $isunknown(pump_en),
           $isunknown(clk_win), $isunknown(chop), $isunknown(lock), $isunknown(band),
           $isunknown(icp), $isunknown(dac)};
    for (int i = 0; i < 10; i++)
      if (bad[9 - i] && !seen[9 - i]) begin
        seen[9 - i] = 1'b1;
        unknowns++;
        $display("unknown %s at %0.3f ns (%s)", names[i], $realtime, moment);
      end
  endtask

  always @(reg_rdata, en, preset, pump_en, clk_win, chop, lock, band, icp, dac)
    if (checking) #0 check("change");

  always @(posedge clk_logic)
    if (checking) check("clock");

  // ---------------------------------------------------------- registers
  task automatic write(input logic [3:0] address, input logic [7:0] data);
    @(negedge clk_logic);
    reg_addr  = address;
    reg_wdata = data;
    reg_we    = 1'b1;
    @(negedge clk_logic);
    reg_we    = 1'b0;
  endtask

  task automatic read_all();
    for (int a = 0; a < 16; a++) begin
      @(negedge clk_logic);
      reg_addr = 4'(a);
    end
  endtask

  // comparator latches hold some level until clocked
  always @(posedge clk_win) begin
    #1;
    q_hi = $urandom(seed) % 8 == 0;
    q_lo = $urandom(seed) % 8 != 0;
  end

  always @(posedge clk_logic) begin
    #1;
    q_duty = 1'($urandom(seed) % 2);
  end

  // -------------------------------------------------------------- script
  initial begin
    if (!$value$plusargs("style=%d", style))
      $fatal(1, "no reset style given (+style=0, 1 or 2)");
    reg_we    = 1'b0;
    reg_addr  = 4'd4;
    reg_wdata = 8'd0;
    q_hi      = 1'b0;
    q_lo      = 1'b1;
    q_duty    = 1'b0;

    // 0: a falling edge on rst_n with the clock running; 1: rst_n low from
    // time zero with no edge, so only clock edges apply it; 2: a falling edge
    // with the clock stopped during reset, as div2 does to clk_logic
    case (style)
      0: begin
        rst_n = 1'b1;
        #1 rst_n = 1'b0;
        #0.001 checking = 1'b1;
      end
      1: begin
        rst_n = 1'b0;
        @(posedge clk_logic);
        #0.001 checking = 1'b1;
      end
      default: begin
        rst_n = 1'b1;
        #1 clock_held = 1'b1;
        rst_n = 1'b0;
        #0.001 checking = 1'b1;
      end
    endcase
    check("reset");
    #100 rst_n = 1'b1;
    clock_held = 1'b0;

    // start-up, search, window check, lock and duty trim
    repeat (1500) @(posedge clk_logic);
    read_all();

    // every register, then disable and enable again with relock on
    write(4'd2, 8'hff);
    write(4'd3, 8'hff);
    write(4'd1, 8'h07);
    write(4'd0, 8'h07);
    repeat (100) @(posedge clk_logic);
    write(4'd0, 8'h00);
    repeat (20) @(posedge clk_logic);
    write(4'd0, 8'h09);
    write(4'd4, 8'hff);
    write(4'd15, 8'hff);
    read_all();

    // reset again between clock edges
    repeat (700) @(posedge clk_logic);
    #2.345 rst_n = 1'b0;
    #40 rst_n = 1'b1;
    repeat (1500) @(posedge clk_logic);
    read_all();

    $display("unknown outputs %0d", unknowns);
    $finish;
  end

endmodule
"""

CASE_TB = r"""
`timescale 1s / 1fs

module logic_case_tb;

  localparam logic [3:0] BAND   = 4'd1;
  localparam logic [3:0] DUTY   = 4'd3;
  localparam logic [3:0] STATUS = 4'd4;
  localparam logic [3:0] COUNT  = 4'd5;

  logic       ref_clk, rst_n, reg_we, reg_clk, lock;
  logic [3:0] reg_addr;
  logic [7:0] reg_wdata, reg_rdata;
  real        release_s, stop_s, steady_s;
  real        first_lock_s, first_loss_s, lock_since_s, first_cal_fail_s;
  int         cycles, cal_fail_cycles, unknowns, stop_window;
  int         fb2_low;
  logic       checking;
  logic [7:0] status_reg, band_reg, duty_reg, count_reg;

  model_ref_source u_source (.ref_clk(ref_clk));

  txclk_model dut (
    .ref_clk(ref_clk), .rst_n(rst_n), .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_we(reg_we),
    .reg_rdata(reg_rdata), .reg_clk(reg_clk), .lock(lock)
  );

  // ------------------------------------------------------------- run
  initial begin
    checking         = 1'b0;
    unknowns         = 0;
    cycles           = 0;
    cal_fail_cycles  = -1;
    first_lock_s     = -1.0;
    first_loss_s     = -1.0;
    first_cal_fail_s = -1.0;
    lock_since_s     = -1.0;
    reg_we           = 1'b0;
    reg_addr         = STATUS;
    reg_wdata        = '0;
    if (!$value$plusargs("release=%f", release_s)) $fatal(1, "no +release");
    if (!$value$plusargs("stop=%f", stop_s))       $fatal(1, "no +stop");
    if (!$value$plusargs("steady=%f", steady_s))   $fatal(1, "no +steady");
    if (!$value$plusargs("fb2_low=%d", fb2_low))   fb2_low = 0;
    if (!$value$plusargs("stop_window=%d", stop_window)) stop_window = 0;

    // a falling edge on rst_n, so that every asynchronous reset sees it
    rst_n = 1'b1;
    if (fb2_low != 0)
      force dut.fb2 = 1'b0;
    #1e-12 rst_n = 1'b0;
    #1e-15 checking = 1'b1;
    #(release_s - 1.001e-12) rst_n = 1'b1;
    #(stop_s);

    read(STATUS, status_reg);
    read(BAND, band_reg);
    read(DUTY, duty_reg);
    read(COUNT, count_reg);
    $display("result lock %0d", lock);
    $display("result lock_first_us %.4f", first_lock_s < 0 ? -1.0 : (first_lock_s - release_s) * 1e6);
    $display("result lock_held_us %.4f", lock === 1'b1 ? ($realtime - lock_since_s) * 1e6 : 0.0);
    $display("result loss %0d", status_reg[1]);
    $display("result loss_first_us %.4f", first_loss_s < 0 ? -1.0 : (first_loss_s - release_s) * 1e6);
    $display("result cal_fail %0d", status_reg[2]);
    $display("result cal_fail_cycles %0d", cal_fail_cycles);
    $display("result duty_fail %0d", status_reg[3]);
    $display("result search_done %0d", status_reg[4]);
    $display("result duty_done %0d", status_reg[5]);
    $display("result band %0d", band_reg);
    $display("result dac %0d", duty_reg);
    $display("result count %0d", count_reg);
    $display("result first_code %0d", dut.u_logic.u_duty.first_code);
    $display("result steps %0d", dut.u_logic.u_sequencer.steps);
    $display("result vctrl %.6f", dut.vctrl);
    $display("result dil_leaves %0d", dut.dil_leaves);
    $display("result unknowns %0d", unknowns);
    $display("result steady_us %.4f", steady_s * 1e6);
    $finish;
  end

  task automatic read(input logic [3:0] address, output logic [7:0] value);
    @(negedge reg_clk);
    reg_addr = address;
    @(negedge reg_clk);
    value = reg_rdata;
  endtask

  // --------------------------------------------------- register writes
  // Optional file of "seconds_after_release address data" lines.
  initial begin
    real   at_s;
    int    address, data, fd;
    string writes;
    if ($value$plusargs("writes=%s", writes)) begin
      fd = $fopen(writes, "r");
      if (fd == 0)
        $fatal(1, "cannot open %s", writes);
      wait (rst_n === 1'b1);
      while ($fscanf(fd, "%f %d %d", at_s, address, data) == 3) begin
        if (release_s + at_s > $realtime)
          #(release_s + at_s - $realtime);
        @(negedge reg_clk);
        reg_addr  = 4'(address);
        reg_wdata = 8'(data);
        reg_we    = 1'b1;
        @(negedge reg_clk);
        reg_we    = 1'b0;
        reg_addr  = STATUS;
      end
      $fclose(fd);
    end
  end

  // ------------------------------------------------------- fb2 stopped
  // held low from the middle of the given search window (1 is the first)
  initial
    if (stop_window > 0) begin
      wait (dut.u_logic.u_sequencer.state == 3'd3 && dut.u_logic.u_sequencer.bit_index == 2'(3 - stop_window)
            && dut.u_logic.u_sequencer.timer == 10'd32);
      force dut.fb2 = 1'b0;
      $display("fb2 stopped at %.4f us", ($realtime - release_s) * 1e6);
    end

  // ------------------------------------------------------------ events
  always @(posedge dut.clk_logic)
    if (rst_n === 1'b1) begin
      cycles++;
      if (dut.u_logic.cal_fail === 1'b1 && cal_fail_cycles < 0)
        cal_fail_cycles = cycles;
    end

  always @(lock)
    if (lock === 1'b1) begin
      lock_since_s = $realtime;
      if (first_lock_s < 0)
        first_lock_s = $realtime;
    end

  always @(posedge dut.u_logic.loss)
    if (first_loss_s < 0)
      first_loss_s = $realtime;

  // ----------------------------------------------------------- unknowns
  always @(dut.u_logic.reg_rdata, dut.u_logic.en, dut.u_logic.preset, dut.u_logic.pump_en,
           dut.u_logic.clk_win, dut.u_logic.chop, dut.u_logic.lock, dut.u_logic.band,
           dut.u_logic.icp, dut.u_logic.dac)
    if (checking) #0
      if ($isunknown(dut.u_logic.reg_rdata) || $isunknown(dut.u_logic.en) || $isunknown(dut.u_logic.preset)
          || $isunknown(dut.u_logic.pump_en) || $isunknown(dut.u_logic.clk_win) || $isunknown(dut.u_logic.chop)
          || $isunknown(dut.u_logic.lock) || $isunknown(dut.u_logic.band) || $isunknown(dut.u_logic.icp)
          || $isunknown(dut.u_logic.dac)) begin
        unknowns++;
        if (unknowns <= 5)
          $display("unknown logic output at %.4f us", $realtime * 1e6);
      end

endmodule
"""


# ------------------------------------------------------------------ tools

def run(command, folder):
    """Runs one tool; a missing tool is a BenchError."""
    try:
        return subprocess.run(command, cwd=folder, capture_output=True, text=True)
    except FileNotFoundError:
        raise BenchError(f"{command[0]} is not installed") from None


def sources(folder):
    found = sorted(folder.glob("*.sv"))
    if not found:
        raise BenchError(f"no SystemVerilog in {folder}")
    return [str(path) for path in found]


def lint(folder):
    """Verilator lint with every warning on; returns the warning lines."""
    result = run(["verilator", "--lint-only", "-Wall", "--top-module", "txclk_logic", *sources(ROOT / "rtl")],
                 folder)
    (folder / "lint.log").write_text(result.stdout + result.stderr)
    warnings = [line for line in (result.stdout + result.stderr).splitlines() if line.startswith("%")]
    if result.returncode != 0 and not warnings:
        raise BenchError(f"verilator failed: {result.stderr.strip()[:200]}")
    return warnings


def synthesis(folder):
    """Yosys synthesis; returns the latch cells and the problems that check reports."""
    script = ("read_slang " + " ".join(sources(ROOT / "rtl")) + " --top txclk_logic; "
              "synth -top txclk_logic; check; "
              "tee -o latches.txt select -count t:$*latch* t:$_DLATCH* t:$_SR* t:$sr t:$dlatchsr; stat")
    result = run(["yosys", "-p", script], folder)
    log = result.stdout + result.stderr
    (folder / "yosys.log").write_text(log)
    if result.returncode != 0:
        raise BenchError(f"yosys failed: {log.strip().splitlines()[-1:]}")
    counted = re.search(r"(\d+) objects", (folder / "latches.txt").read_text())
    problems = re.findall(r"Found and reported (\d+) problems", log)
    if not counted or not problems:
        raise BenchError("yosys printed no latch count or no check result")
    return int(counted.group(1)), int(problems[-1])


def reset_test(folder):
    """RTL alone in Icarus, three reset styles; returns the unknown outputs counted."""
    bench = folder / "logic_reset_tb.sv"
    bench.write_text(RESET_TB)
    compiled = run(["iverilog", "-g2012", "-s", "logic_reset_tb", "-o", "reset.vvp", str(bench),
                    *sources(ROOT / "rtl")], folder)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog failed on the reset test: {compiled.stderr.strip()[:300]}")
    total = 0
    for style in range(3):
        result = run(["vvp", "-n", "reset.vvp", f"+style={style}"], folder)
        (folder / f"reset_{style}.log").write_text(result.stdout + result.stderr)
        found = re.search(r"^unknown outputs (\d+)$", result.stdout, re.M)
        if result.returncode != 0 or not found:
            raise BenchError(f"reset test style {style} did not finish")
        for line in result.stdout.splitlines():
            if line.startswith("unknown ") and not line.startswith("unknown outputs"):
                print(f"reset style {style}: {line}")
        total += int(found.group(1))
    return total


# ------------------------------------------------------------------ cases

def table_helpers(params):
    """Functions of the base parameter set that a case may use in its expressions."""
    grid = np.asarray(params["vtune_v"], dtype=float)
    table = np.asarray(params["vco_hz"], dtype=float)
    preset = params["preset_v"]

    def vco(band, volts):
        return float(np.interp(volts, grid, table[int(band)]))

    def tune(band, hz):
        return float(np.interp(hz, table[int(band)], grid))

    # A set bank bit lowers the frequency, so a trial bit stays while the band's
    # count at the preset reaches KEEP_COUNT. A window reads the count either
    # side of the true ratio, so the bit stays on average down to half a count
    # below KEEP_COUNT.
    def searched(hz):
        code = 0
        for bit in (2, 1, 0):
            if TARGET_COUNT * vco(code | 1 << bit, preset) / hz >= KEEP_COUNT - 0.5:
                code |= 1 << bit
        return code

    def settled(hz):
        band = searched(hz)
        for _ in range(2):
            volts = tune(band, hz)
            if volts > params["comp_hi_trip_v"] and band > 0:
                band -= 1
            elif volts < params["comp_lo_trip_v"] and band < modelparams.BANDS - 1:
                band += 1
            else:
                break
        return band

    return {"vco": vco, "tune": tune, "searched": searched, "settled": settled}


def evaluate(value, names):
    """A number, or an expression over the parameter names and helpers."""
    if isinstance(value, bool) or isinstance(value, (int, float)):
        return value
    if isinstance(value, str):
        try:
            return eval(value, {"__builtins__": {}, "min": min, "max": max, "abs": abs}, names)  # noqa: S307
        except Exception as error:
            raise BenchError(f"cannot evaluate '{value}': {error}") from None
    raise BenchError(f"value {value!r} is neither a number nor an expression")


def load_case(path):
    try:
        case = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise BenchError(f"{path.name}: {error}") from None
    unknown = (set(case) - {"about", "base", "run_us", "set", "vco", "bench", "expect"}
               | set(case.get("expect", {})) - EXPECT_KEYS
               | set(case.get("bench", {})) - BENCH_KEYS
               | set(case.get("vco", {})) - VCO_KEYS)
    if unknown:
        raise BenchError(f"{path.name}: unknown keys {sorted(unknown)}")
    if case.get("base") != "nominal" or "run_us" not in case or not case.get("expect"):
        raise BenchError(f"{path.name}: needs base = \"nominal\", run_us and an [expect] table")
    case["name"] = path.stem
    return case


def case_params(case):
    """The parameter set of a case, and the names its expressions may use."""
    params = modelparams.nominal()
    names = {name: params[name] for name in modelparams.SCALARS}
    names.update(table_helpers(params))
    for name, value in case.get("set", {}).items():
        if name not in modelparams.SCALARS:
            raise BenchError(f"{case['name']}: {name} is not a scalar of the parameter set")
        params[name] = float(evaluate(value, names))
    names.update({name: params[name] for name in modelparams.SCALARS})
    names["target_hz"] = params["ratio"] * params["fref_hz"]

    # the DILFD's table follows the VCO's, so that it keeps tracking
    vco = case.get("vco", {})
    grid = np.asarray(params["vtune_v"], dtype=float)
    scale = float(evaluate(vco.get("scale", 1.0), names))
    hold = float(evaluate(vco["hold_above_v"], names)) if "hold_above_v" in vco else None
    for table in ("vco_hz", "dil_hz"):
        values = np.asarray(params[table], dtype=float) * scale
        if hold is not None:
            for row in values:
                row[grid > hold] = np.interp(hold, grid, row)
        if vco.get("dead"):
            values[:] = 0.0
        params[table] = values.tolist()
    modelparams.check(params)

    # expectations see the case's own tables
    names.update(table_helpers(params))
    return params, names


def judge(case, result, names, finished):
    """The misses of one case against its [expect] table."""
    misses = []
    expect = case["expect"]

    def need(key):
        if key not in result:
            raise BenchError(f"{case['name']}: the run printed no {key}")
        return result[key]

    def flag(key, figure):
        if key in expect and bool(need(figure)) != bool(expect[key]):
            misses.append(f"{key} {bool(need(figure))}, wanted {bool(expect[key])}")

    flag("lock", "lock")
    flag("loss", "loss")
    flag("cal_fail", "cal_fail")
    flag("search_done", "search_done")
    flag("duty_done", "duty_done")
    flag("duty_fail", "duty_fail")
    if "steady_lock" in expect:
        steady = need("lock_held_us") >= need("steady_us")
        if steady != bool(expect["steady_lock"]):
            misses.append(f"steady lock {steady}, wanted {bool(expect['steady_lock'])}")
    if "lock_by_us" in expect:
        first = need("lock_first_us")
        if first < 0 or first > expect["lock_by_us"]:
            misses.append(f"first lock at {first:g} us, wanted by {expect['lock_by_us']} us")
    if "loss_by_us" in expect:
        first = need("loss_first_us")
        if first < 0 or first > expect["loss_by_us"]:
            misses.append(f"loss of lock at {first:g} us, wanted by {expect['loss_by_us']} us")
    if "cal_fail_by_cycles" in expect:
        cycles = need("cal_fail_cycles")
        if cycles < 0 or cycles > expect["cal_fail_by_cycles"]:
            misses.append(f"cal_fail after {cycles:g} cycles, wanted by {expect['cal_fail_by_cycles']}")
    if "band" in expect:
        wanted = int(evaluate(expect["band"], names))
        if need("band") != wanted:
            misses.append(f"band {need('band'):g}, wanted {wanted}")
    if "steps" in expect and need("steps") != expect["steps"]:
        misses.append(f"{need('steps'):g} band steps, wanted {expect['steps']}")
    if "vctrl_in_window" in expect:
        inside = names["comp_lo_trip_v"] < need("vctrl") < names["comp_hi_trip_v"]
        if inside != bool(expect["vctrl_in_window"]):
            misses.append(f"Vctrl {need('vctrl'):.3f} V inside the window {inside}")
    if "dac" in expect:
        wanted = int(round(evaluate(expect["dac"], names)))
        if abs(need("dac") - wanted) > DAC_TOLERANCE:
            misses.append(f"DAC code {need('dac'):g}, wanted {wanted} +-{DAC_TOLERANCE}")
    if "dac_near_case" in expect:
        other = finished.get(expect["dac_near_case"])
        if other is None or "dac" not in other:
            misses.append(f"case {expect['dac_near_case']} has no DAC code to compare with")
        elif abs(need("dac") - other["dac"]) > DAC_TOLERANCE:
            misses.append(f"DAC code {need('dac'):g}, case {expect['dac_near_case']} has {other['dac']:g}")
    errors = need("model_errors")
    if errors and expect.get("model_errors") != "any":
        misses.append(f"{errors} model errors")
    if need("unknowns"):
        misses.append(f"{need('unknowns'):g} unknown logic outputs")
    return misses


def compile_model(folder):
    bench = folder / "logic_case_tb.sv"
    bench.write_text(CASE_TB)
    model = sources(ROOT / "model")
    package = [path for path in model if path.endswith("model_pkg.sv")]
    rest = [path for path in model if not path.endswith("model_pkg.sv")]
    compiled = run(["iverilog", "-g2012", "-s", "logic_case_tb", "-o", "cases.vvp", *package, *rest,
                    *sources(ROOT / "rtl"), str(bench)], folder)
    (folder / "compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog failed on the model and RTL: {compiled.stderr.strip()[:400]}")


def parse_results(text):
    """The "result NAME VALUE" lines of one run; every name must be there once, as a number."""
    figures = {}
    for line in text.splitlines():
        if not line.startswith("result "):
            continue
        fields = line.split()
        if len(fields) != 3 or fields[1] not in RESULT_KEYS or fields[1] in figures:
            raise CaseError(f"cannot read '{line}'")
        try:
            figures[fields[1]] = float(fields[2])
        except ValueError:
            raise CaseError(f"cannot read '{line}'") from None
    missing = RESULT_KEYS - set(figures)
    if missing:
        raise CaseError(f"the run printed no {', '.join(sorted(missing))}")
    return figures


def run_case(case, folder):
    params, names = case_params(case)
    name = case["name"]
    params_file = folder / f"{name}.params"
    modelparams.write(params_file, params)
    command = ["vvp", "-n", "cases.vvp", f"+params={params_file.name}", f"+release={RELEASE_S!r}",
               f"+stop={case['run_us'] * 1e-6!r}", f"+steady={STEADY_S!r}"]
    bench = case.get("bench", {})
    if bench.get("fb2_low_from_reset"):
        command.append("+fb2_low=1")
    if "fb2_stop_window" in bench:
        command.append(f"+stop_window={int(bench['fb2_stop_window'])}")
    if "writes" in bench:
        writes = folder / f"{name}.writes"
        writes.write_text("".join(f"{float(at_us) * 1e-6!r} {int(address)} {int(data)}\n"
                                  for at_us, address, data in bench["writes"]))
        command.append(f"+writes={writes.name}")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = run(command, folder)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise CaseError(f"the run stopped: {' | '.join(log.strip().splitlines()[-2:])}")
    figures = parse_results(result.stdout)
    figures["cpu_s"] = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    figures["model_errors"] = sum(1 for line in log.splitlines() if line.startswith(("ERROR", "FATAL")))
    return figures, names


def plain(text):
    """Text for the log with no '=', so that no line reads as a figure."""
    return str(text).replace("=", ":")


def describe(result):
    lock = f"lock at {result['lock_first_us']:.2f} us" if result["lock_first_us"] >= 0 else "no lock"
    failed = f"cal_fail at cycle {result['cal_fail_cycles']:g}" if result["cal_fail"] else "no cal_fail"
    loss = f"loss of lock at {result['loss_first_us']:.2f} us" if result["loss"] else "no loss of lock"
    return (f"band {result['band']:g} after {result['steps']:g} steps, {lock}, Vctrl {result['vctrl']:.3f} V, "
            f"{failed}, {loss}, DAC {result['dac']:g} (first pass {result['first_code']:g}), "
            f"duty_fail {result['duty_fail']:g}, count {result['count']:g}, {result['cpu_s']:.1f} s CPU")


# ------------------------------------------------------------------ main

def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
    except KeyError:
        raise BenchError("SIGNOFF_DIR is not set; run this through signoff") from None
    folder.mkdir(parents=True, exist_ok=True)
    failures = 0

    warnings = lint(folder)
    for line in warnings:
        print(f"lint: {plain(line)}")
    print(f"lint_warnings = {len(warnings)}")
    failures += bool(warnings)

    latches, problems = synthesis(folder)
    print(f"latch_cells = {latches}")
    print(f"synthesis_problems = {problems}")
    failures += bool(latches or problems)

    print(f"reset_unknowns = {reset_test(folder)}")

    paths = sorted(CASES.glob("*.toml"))
    if not paths:
        raise BenchError(f"no cases in {CASES}")
    cases = [load_case(path) for path in paths]

    # cases that others compare with run first
    referenced = {case["expect"].get("dac_near_case") for case in cases}
    cases.sort(key=lambda case: case["name"] not in referenced)

    compile_model(folder)
    finished, missed = {}, []
    for case in cases:
        try:
            result, names = run_case(case, folder)
        except CaseError as error:
            print(f"case {case['name']}: MISS: {plain(error)}")
            missed.append(case["name"])
            continue
        finished[case["name"]] = result
        misses = judge(case, result, names, finished)
        verdict = "pass" if not misses else "MISS: " + plain("; ".join(misses))
        print(f"case {case['name']}: {verdict}")
        print(f"    {describe(result)}")
        if misses:
            missed.append(case["name"])

    for name in missed:
        print(f"missed case: {name}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cases = {len(cases)}")
    print(f"failures = {failures + len(missed)}")
    print(f"cpu_s = {used.ru_utime + used.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as error:
        print(f"logic bench error: {error}", file=sys.stderr)
        sys.exit(1)
