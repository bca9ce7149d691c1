# ---------------------------------------------------------------------------
# test_plots.py   Plots read from a sign-off run folder
# ---------------------------------------------------------------------------

import json
import shutil
import sys
from pathlib import Path

import numpy as np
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
SUPPLY    = 1.8
RAMP      = 100e-12
REF_DELAY = 30e-12
FB_DELAY  = 50e-12


def write_table(path, time, columns):
    names = ["time"] + list(columns)
    rows = [" ".join(f"{name:>20}" for name in names)]
    rows += [" ".join(f"{value:20.12e}" for value in values) for values in zip(time, *columns.values())]
    path.write_text("\n".join(rows) + "\n")


def square(time, first, period):
    """A clock from 0 to SUPPLY whose rises start at first + k period, ramping over RAMP."""
    phase = np.mod(time - first, period)
    rising = np.clip(phase / RAMP, 0, 1)
    falling = np.clip((phase - period / 2) / RAMP, 0, 1)
    return np.where(time < first, 0.0, SUPPLY * (rising - falling))


def sine(time, first, period):
    return SUPPLY * 0.5 * (1 + np.sin(2 * np.pi * (time - first) / period))


def loop_folder(folder, lag):
    """A loop bench folder whose fb crosses mid-level lag after each ref source's mid-point."""
    period = 1 / lock_transient.loop.REF_TARGET
    folder.mkdir(parents=True)
    shutil.copy(RUN / "spec" / "loop" / "tt" / "cells.spice", folder / "cells.spice")
    time = np.arange(0, 1e-9 + 2.5 * period, 1e-12)
    source = square(time, 1e-9, period)
    write_table(folder / "receivers.txt", time, {
        "v(refsrc)": source, "v(ref)": square(time, 1e-9 + REF_DELAY, period),
        "v(fbsine)": sine(time, 1e-9, period), "v(fb)": sine(time, 1e-9 + FB_DELAY, period)})
    time = np.arange(0, 2e-9 + 12 * period, 2e-12)
    write_table(folder / "settle.txt", time, {
        "v(refsrc)": square(time, 2e-9, period), "v(fbsine)": sine(time, 2e-9 + RAMP / 2 + lag, period),
        "v(vctrl)": np.full(time.size, 0.9)})
    (folder / "command.log").write_text(f"rest_time_us = {(2e-9 + 6.2 * period) * 1e6:.9f}\n")
    return period


@pytest.mark.parametrize("lag", [40e-12, -40e-12])
def test_settling_errors_referred_to_the_pfd_with_sign(tmp_path, lag):
    period = loop_folder(tmp_path / "tt", lag)
    table, ref, errors, step = lock_transient.settling(tmp_path / "tt")
    assert errors.size >= 10
    assert np.allclose(errors, lag + FB_DELAY - REF_DELAY, atol=0.2e-12)
    assert abs(step - (2e-9 + 6.2 * period + REF_DELAY)) < 1e-12


def test_settling_needs_its_receivers_and_a_step_inside(tmp_path):
    loop_folder(tmp_path / "tt", 40e-12)
    (tmp_path / "tt" / "command.log").write_text("rest_time_us = 9\n")
    with pytest.raises(runfolder.RunFolderError, match="outside"):
        lock_transient.settling(tmp_path / "tt")
    (tmp_path / "tt" / "command.log").write_text("rest_time_us = soon\n")
    with pytest.raises(runfolder.RunFolderError, match="cannot read"):
        lock_transient.settling(tmp_path / "tt")
    (tmp_path / "tt" / "receivers.txt").unlink()
    with pytest.raises(runfolder.RunFolderError, match="receivers.txt"):
        lock_transient.settling(tmp_path / "tt")


def test_lock_transient_plot(tmp_path):
    loop_folder(tmp_path / "run" / "spec" / "loop" / "tt", 40e-12)
    lock_transient.plot(tmp_path / "run", "tt", tmp_path / "lock.png")
    assert (tmp_path / "lock.png").stat().st_size > 0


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
