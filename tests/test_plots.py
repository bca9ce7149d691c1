# ---------------------------------------------------------------------------
# test_plots.py   Plots read from a sign-off run folder
# ---------------------------------------------------------------------------

import json
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc" / "plots"))
import duty_trim  # noqa: E402
import lock_transient  # noqa: E402
import phase_noise  # noqa: E402
import runfolder  # noqa: E402
import vco_tuning  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "plots"
RUN = CASES / "run"


# ---------------------------------------------------------------- run folder
def test_bench_folder_names_what_is_missing(tmp_path):
    with pytest.raises(runfolder.RunFolderError, match="no spec folder"):
        runfolder.bench_folder(tmp_path, "loop", "tt")
    with pytest.raises(runfolder.RunFolderError, match="spec/loop/ss"):
        runfolder.bench_folder(RUN, "loop", "ss")


def test_figures_read_exactly():
    values = runfolder.figures(CASES / "duty_run.log", ["offset_mv", "duty_pct", "code_final"])
    assert values == {"offset_mv": -8.3, "duty_pct": 49.9, "code_final": 32}


def test_figures_refuse_garbled_and_missing_values():
    with pytest.raises(runfolder.RunFolderError, match="cannot read"):
        runfolder.figures(CASES / "duty_garbled.log", ["duty_pct"])
    with pytest.raises(runfolder.RunFolderError, match="holds no power_mw"):
        runfolder.figures(CASES / "duty_run.log", ["duty_pct", "power_mw"])
    with pytest.raises(runfolder.RunFolderError, match="missing"):
        runfolder.figures(CASES / "absent.log", ["duty_pct"])


def test_netlist_names_extracted_cells(tmp_path):
    assert runfolder.netlist(RUN / "spec" / "vco_tune" / "tt") == "schematic"
    assert runfolder.netlist(RUN / "spec" / "loop" / "tt") == "schematic, dilfd extracted"
    with pytest.raises(runfolder.RunFolderError, match="cells.spice"):
        runfolder.netlist(tmp_path)


# ---------------------------------------------------------------- VCO tuning
def test_tuning_points_per_band():
    curves = vco_tuning.read_points(RUN / "spec" / "vco_tune" / "tt" / "run.log")
    assert sorted(curves) == list(range(8))
    assert curves[0] == {0.35: 5.2625, 0.9: 5.4, 1.45: 5.5375}
    assert sorted(curves[3]) == [0.35, 0.85, 0.9, 0.95, 1.45]
    assert curves[7][0.9] == pytest.approx(4.56)


def test_tuning_refuses_a_failed_or_missing_band(tmp_path):
    text = (RUN / "spec" / "vco_tune" / "tt" / "run.log").read_text()
    failed = tmp_path / "failed.log"
    failed.write_text(text + "band 5 at vctrl 0.35 V: no settled oscillation, swing 0.1 then 0.05 V\n")
    with pytest.raises(runfolder.RunFolderError, match="no settled oscillation"):
        vco_tuning.read_points(failed)
    short = tmp_path / "short.log"
    short.write_text("\n".join(line for line in text.splitlines() if not line.startswith("band 6 ")))
    with pytest.raises(runfolder.RunFolderError, match="band 6"):
        vco_tuning.read_points(short)


def test_tuning_plot(tmp_path):
    vco_tuning.plot(RUN, "tt", tmp_path / "tuning.png")
    assert (tmp_path / "tuning.png").stat().st_size > 0


# ---------------------------------------------------------------- lock transient
def test_settle_edges_read_with_sign():
    step, phase_step, ref, errors = lock_transient.read_edges(RUN / "spec" / "loop" / "tt" / "settle_edges.json")
    assert step == 1.5e-8 and phase_step == 2e-10
    assert ref[1] == 8.5e-9 and errors[0] == 5.4e-10 and errors[3] == -1.9e-10


def test_settle_edges_refuse_unequal_lengths_and_a_step_outside(tmp_path):
    result = json.loads((RUN / "spec" / "loop" / "tt" / "settle_edges.json").read_text())
    path = tmp_path / "edges.json"
    path.write_text(json.dumps(dict(result, error_s=result["error_s"][:-1])))
    with pytest.raises(runfolder.RunFolderError, match="differ in number"):
        lock_transient.read_edges(path)
    path.write_text(json.dumps(dict(result, step_s=1e-6)))
    with pytest.raises(runfolder.RunFolderError, match="outside"):
        lock_transient.read_edges(path)
    path.write_text("{")
    with pytest.raises(runfolder.RunFolderError, match="no phase errors"):
        lock_transient.read_edges(path)


def test_lock_transient_plot_needs_its_edges(tmp_path):
    lock_transient.plot(RUN, "tt", tmp_path / "lock.png")
    assert (tmp_path / "lock.png").stat().st_size > 0
    run = tmp_path / "run"
    shutil.copytree(RUN, run)
    (run / "spec" / "loop" / "tt" / "settle_edges.json").unlink()
    with pytest.raises(runfolder.RunFolderError, match="settle_edges.json"):
        lock_transient.plot(run, "tt", tmp_path / "lock.png")


# ---------------------------------------------------------------- phase noise
def test_phase_noise_refuses_a_result_without_run(tmp_path):
    path = tmp_path / "phase_noise_ss.json"
    path.write_text(json.dumps({"jitter_ps": 1.0, "shares": {"vco": 1.0},
                                "spectra": {"freqs_hz": [1e4, 1e5], "total": [-90, -100], "vco_free": [-80, -100],
                                            "sources": {"vco": [-90, -100]}}}))
    with pytest.raises(runfolder.RunFolderError, match="run"):
        phase_noise.load(path)


# ---------------------------------------------------------------- duty
def duty_folder(tmp_path, skip=None):
    runs, _ = duty_trim.duty_runs(duty_trim.LIMITS)
    for _, corner in runs:
        if corner == skip:
            continue
        folder = tmp_path / "spec" / "duty" / corner
        folder.mkdir(parents=True)
        shutil.copy(CASES / "duty_run.log", folder / "run.log")
        shutil.copy(CASES / "cells_dilfd.spice", folder / "cells.spice")
    return tmp_path


def test_duty_runs_are_every_corner_and_sample():
    runs, bounds = duty_trim.duty_runs(duty_trim.LIMITS)
    corners = [corner for _, corner in runs]
    assert corners[:5] == ["tt", "ss", "ff", "ss_cold", "ff_hot"]
    assert corners[5:] == [f"tt_sample_{sample}" for sample in range(1, 11)]
    assert bounds == [48, 52]


def test_duty_plot_fails_on_a_missing_sample(tmp_path):
    duty_trim.plot(duty_folder(tmp_path / "full"), tmp_path / "duty.png")
    assert (tmp_path / "duty.png").stat().st_size > 0
    with pytest.raises(runfolder.RunFolderError, match="tt_sample_7"):
        duty_trim.plot(duty_folder(tmp_path / "short", skip="tt_sample_7"), tmp_path / "duty.png")
