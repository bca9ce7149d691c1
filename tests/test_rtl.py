# ---------------------------------------------------------------------------
# test_rtl.py   Logic RTL alone, and the logic bench's own functions
# ---------------------------------------------------------------------------

import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import logic  # noqa: E402
import modelparams  # noqa: E402

# ------------------------------------------------------------------ RTL alone

# clk_logic at 75 MHz, fb2 at ratio times its rate (stopped after STOP cycles
# if given), both comparators held, and a duty comparator whose trip sits at
# code THRESHOLD with an offset of OFFSET codes that the chopped pass sees with
# the other sign. MANUAL forces that band through the register port.
BENCH = r"""
`timescale 1ns / 1ps

module rtl_tb;

  logic       clk_logic = 1'b0, rst_n = 1'b1, fb2 = 1'b0, q_hi, q_lo, q_duty = 1'b0, reg_we = 1'b0;
  logic [3:0] reg_addr = 4'd4;
  logic [7:0] reg_wdata = 8'd0;
  wire  [7:0] reg_rdata;
  wire        en, preset, pump_en, clk_win, chop, lock;
  wire  [2:0] band;
  wire  [1:0] icp;
  wire  [5:0] dac;
  real        ratio;
  int         cycles, threshold, offset, dead, stop, manual, run_cycles, cal_fail_cycle = -1, locked_cycle = -1;
  logic [7:0] status, count;

  txclk_logic dut (.*);

  always #6.6667 clk_logic = !clk_logic;

  initial begin
    if (!$value$plusargs("ratio=%f", ratio)) $fatal(1, "no +ratio");
    if (!$value$plusargs("q_hi=%d", q_hi)) $fatal(1, "no +q_hi");
    if (!$value$plusargs("q_lo=%d", q_lo)) $fatal(1, "no +q_lo");
    if (!$value$plusargs("threshold=%d", threshold)) threshold = 40;
    if (!$value$plusargs("offset=%d", offset)) offset = 0;
    if (!$value$plusargs("dead=%d", dead)) dead = 0;
    if (!$value$plusargs("stop=%d", stop)) stop = 0;
    if (!$value$plusargs("cycles=%d", run_cycles)) $fatal(1, "no +cycles");
    #2.9;
    if (dead == 0)
      forever begin
        #(6.6667 / ratio);
        if (stop == 0 || cycles < stop)
          fb2 = !fb2;
      end
  end

  // BAND, then CTRL with enable and manual band, before the start-up wait ends
  initial
    if ($value$plusargs("manual=%d", manual)) begin
      #60;
      @(negedge clk_logic) {reg_addr, reg_wdata, reg_we} = {4'd1, 8'(manual), 1'b1};
      @(negedge clk_logic) {reg_addr, reg_wdata, reg_we} = {4'd0, 8'd3, 1'b1};
      @(negedge clk_logic) {reg_addr, reg_wdata, reg_we} = {4'd4, 8'd0, 1'b0};
    end

  always @(posedge clk_logic) begin
    #1;
    q_duty = (int'(dac) - threshold + (chop ? -offset : offset)) > 0;
  end

  always @(posedge clk_logic) begin
    cycles++;
    if (dut.cal_fail && cal_fail_cycle < 0) cal_fail_cycle = cycles;
    if (lock && locked_cycle < 0) locked_cycle = cycles;
  end

  initial begin
    #1 rst_n = 1'b0;
    #40 rst_n = 1'b1;
    cycles = 0;
    repeat (run_cycles) @(posedge clk_logic);
    @(negedge clk_logic) reg_addr = 4'd4;
    @(negedge clk_logic) status = reg_rdata;
    reg_addr = 4'd5;
    @(negedge clk_logic) count = reg_rdata;
    $display("result band %0d", band);
    $display("result lock %0d", lock);
    $display("result loss %0d", status[1]);
    $display("result cal_fail %0d", status[2]);
    $display("result duty_fail %0d", status[3]);
    $display("result search_done %0d", status[4]);
    $display("result duty_done %0d", status[5]);
    $display("result dac %0d", dac);
    $display("result icp %0d", icp);
    $display("result count %0d", count);
    $display("result pump_en %0d", pump_en);
    $display("result cal_fail_cycle %0d", cal_fail_cycle);
    $display("result locked_cycle %0d", locked_cycle);
    $finish;
  end

endmodule
"""


@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    if not shutil.which("iverilog"):
        pytest.fail("iverilog is not installed")
    folder = tmp_path_factory.mktemp("rtl")
    (folder / "rtl_tb.sv").write_text(BENCH)
    sources = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    subprocess.run(["iverilog", "-g2012", "-s", "rtl_tb", "-o", "rtl.vvp", "rtl_tb.sv", *sources],
                   cwd=folder, check=True)
    return folder


def simulate(folder, ratio, q_hi=0, q_lo=1, cycles=1500, **extra):
    arguments = [f"+ratio={ratio}", f"+q_hi={q_hi}", f"+q_lo={q_lo}", f"+cycles={cycles}"]
    arguments += [f"+{name}={value}" for name, value in extra.items()]
    result = subprocess.run(["vvp", "-n", "rtl.vvp", *arguments], cwd=folder, capture_output=True, text=True,
                            check=True)
    return {line.split()[1]: int(line.split()[2]) for line in result.stdout.splitlines()
            if line.startswith("result ")}


def test_on_target_keeps_every_bit_and_locks(compiled):
    # a count at target keeps each trial bit, so the search ends on band 7
    found = simulate(compiled, 1.0)
    assert found["band"] == 7 and found["count"] in (127, 128, 129)
    assert found["lock"] == 1 and found["cal_fail"] == 0 and found["loss"] == 0
    assert found["search_done"] == 1 and found["icp"] == 2


def test_slow_feedback_ends_on_fastest_band(compiled):
    # every band 2% slow: no bit kept, band 0, and Vctrl high there is cal_fail
    found = simulate(compiled, 0.98, q_hi=1)
    assert found["band"] == 0 and found["cal_fail"] == 1 and found["count"] < 128
    assert 0 < found["cal_fail_cycle"] < 1024


def test_vctrl_low_steps_to_slower_bands_twice(compiled):
    found = simulate(compiled, 0.98, q_lo=0)
    assert found["band"] == 2 and found["cal_fail"] == 1


def test_vctrl_high_steps_to_faster_bands_twice(compiled):
    found = simulate(compiled, 1.01, q_hi=1)
    assert found["band"] == 5 and found["cal_fail"] == 1


def test_dead_feedback_counts_zero_and_fails_in_time(compiled):
    found = simulate(compiled, 1.0, q_hi=1, dead=1)
    assert found["band"] == 0 and found["count"] == 0
    assert 0 < found["cal_fail_cycle"] < 1024 and found["lock"] == 0


def test_drift_of_three_counts_loses_lock(compiled):
    # 0.3% fast: within one count for 128 cycles, then three counts in about 500
    found = simulate(compiled, 1.003, cycles=2500)
    assert found["locked_cycle"] > 0
    assert found["loss"] == 1 and found["lock"] == 0 and found["cal_fail"] == 0


def test_no_lock_after_a_passing_check_fails_in_time(compiled):
    # fb2 stops after the search, the check passes, and lock never comes
    found = simulate(compiled, 1.0, stop=300)
    assert found["band"] == 7 and found["search_done"] == 1
    assert found["lock"] == 0 and found["locked_cycle"] < 0
    assert found["cal_fail"] == 1 and 600 < found["cal_fail_cycle"] < 1024
    assert found["pump_en"] == 1


def test_lock_inside_the_wait_sets_no_cal_fail(compiled):
    # fb2 stops 150 cycles after the check, past lock at about 129
    found = simulate(compiled, 1.0, stop=550)
    assert 0 < found["locked_cycle"] < 550
    assert found["cal_fail"] == 0


def test_manual_band_waits_for_no_lock(compiled):
    # no search and no check, so a dead fb2 is not a calibration failure
    found = simulate(compiled, 1.0, dead=1, manual=5)
    assert found["band"] == 5 and found["lock"] == 0 and found["cal_fail"] == 0
    assert found["pump_en"] == 1


def test_duty_passes_cancel_offset_in_both_signs(compiled):
    for offset in (6, -6):
        found = simulate(compiled, 1.0, threshold=40, offset=offset)
        assert found["duty_done"] == 1 and found["duty_fail"] == 0
        assert abs(found["dac"] - 40) <= 1


def test_duty_search_at_an_end_sets_duty_fail(compiled):
    found = simulate(compiled, 1.0, threshold=40, offset=45)
    assert found["duty_done"] == 1 and found["duty_fail"] == 1


# ------------------------------------------------------------------ bench functions

def nominal_names():
    params = modelparams.nominal()
    names = {name: params[name] for name in modelparams.SCALARS}
    names.update(logic.table_helpers(params))
    return params, names


def test_table_helpers_known_answers():
    params, names = nominal_names()
    centres = np.asarray(params["vco_hz"])[:, 9]      # vtune grid point 9 is vdd/2
    assert names["vco"](3, 0.9) == pytest.approx(centres[3])
    assert names["vco"](3, 1.0) == pytest.approx(centres[3] + 20e6)
    assert names["tune"](3, centres[3] + 20e6) == pytest.approx(1.0)


def test_search_runs_towards_slower_codes():
    # a trial bit stays down to 1.5 counts slow, the keep count less half a count
    params, names = nominal_names()
    centres = np.asarray(params["vco_hz"])[:, 9]
    assert names["searched"](centres[3] * 128 / 126.6) == 3
    assert names["searched"](centres[3] * 128 / 126.4) == 2
    assert names["searched"](centres[0] * 1.05) == 0
    assert names["searched"](centres[7] * 0.95) == 7


def test_settled_steps_in_both_directions():
    cases = ((0.3, 5, lambda vco: vco(4, 0.33)), (1.6, 2, lambda vco: vco(3, 1.65)))
    for preset, band, target in cases:
        params = modelparams.nominal()
        params["preset_v"] = preset
        helpers = logic.table_helpers(params)
        assert helpers["settled"](target(helpers["vco"])) == band


def test_evaluate_numbers_and_expressions():
    _, names = nominal_names()
    assert logic.evaluate(3, names) == 3
    assert logic.evaluate("vco(0, 0.9) / ratio", names) == pytest.approx(5.29e9 / 32)
    for garbled in ("vco(", "__import__('os')", "unknown_name"):
        with pytest.raises(logic.BenchError):
            logic.evaluate(garbled, names)
    with pytest.raises(logic.BenchError):
        logic.evaluate([1, 2], names)


def test_vco_transforms_follow_both_tables():
    case = {"name": "t", "vco": {"scale": 1.1, "hold_above_v": 1.0}}
    params, _ = logic.case_params(case)
    base = modelparams.nominal()
    grid = np.asarray(base["vtune_v"])
    for table in ("vco_hz", "dil_hz"):
        scaled = np.asarray(params[table])
        assert scaled[2, 3] == pytest.approx(1.1 * base[table][2][3])
        assert np.allclose(scaled[:, grid > 1.0], 1.1 * np.asarray(base[table])[:, grid == 1.0])
    params, _ = logic.case_params({"name": "t", "vco": {"dead": True}})
    assert not np.any(params["vco_hz"]) and not np.any(params["dil_hz"])


def test_every_case_loads_and_builds():
    paths = sorted(logic.CASES.glob("*.toml"))
    assert len(paths) >= 4
    for path in paths:
        case = logic.load_case(path)
        params, names = logic.case_params(case)
        modelparams.check(params)
        for key in ("band", "dac"):
            if key in case["expect"]:
                logic.evaluate(case["expect"][key], names)


@pytest.mark.parametrize("text", [
    'base = "nominal"\nrun_us = 1\n[expect]\nlock = true\nmystery = 1\n',
    'base = "nominal"\nrun_us = 1\n',
    'base = "other"\nrun_us = 1\n[expect]\nlock = true\n',
    'base = "nominal\nrun_us = 1\n',
])
def test_bad_case_files_fail(tmp_path, text):
    path = tmp_path / "bad.toml"
    path.write_text(text)
    with pytest.raises(logic.BenchError):
        logic.load_case(path)


def result_text(**changes):
    figures = {key: 0 for key in logic.RESULT_KEYS}
    figures.update(changes)
    return "".join(f"result {key} {value}\n" for key, value in figures.items())


def test_parse_results_needs_every_figure_once():
    assert logic.parse_results(result_text(band=3))["band"] == 3
    with pytest.raises(logic.CaseError):
        logic.parse_results(result_text().replace("result band 0\n", ""))
    with pytest.raises(logic.CaseError):
        logic.parse_results(result_text() + "result band 2\n")
    with pytest.raises(logic.CaseError):
        logic.parse_results(result_text().replace("result band 0", "result band x"))


def test_judge_flags_and_dac_comparison_both_ways():
    _, names = nominal_names()
    figures = logic.parse_results(result_text(lock=1, dac=30, steady_us=3, lock_held_us=4))
    figures["model_errors"] = 0
    case = {"name": "t", "expect": {"lock": True, "steady_lock": True}}
    assert logic.judge(case, figures, names, {}) == []
    case = {"name": "t", "expect": {"lock": False}}
    assert len(logic.judge(case, figures, names, {})) == 1
    case = {"name": "t", "expect": {"dac_near_case": "other"}}
    for other, misses in ((31, 0), (29, 0), (32, 1), (28, 1)):
        assert len(logic.judge(case, figures, names, {"other": {"dac": other}})) == misses
    assert len(logic.judge(case, figures, names, {})) == 1
    figures["unknowns"] = 2
    assert len(logic.judge({"name": "t", "expect": {"lock": True}}, figures, names, {})) == 1
