# ---------------------------------------------------------------------------
# test_deckrun.py   Known-answer tests of the sectioned deck runner
# ---------------------------------------------------------------------------

import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import deckrun  # noqa: E402
from spicerun import BenchError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "deckrun"


# ------------------------------------------------------------------ deck

def test_sections_includes_and_control_are_split():
    includes, sections, control = deckrun.read_deck((CASES / "two_circuits.sp").read_text())
    assert includes == ["tests/cases/deckrun/divider.spice"]
    assert sorted(sections) == ["common", "halves", "quarters"]
    assert sections["quarters"] == ["xdiv  vdd  out  divider  top=1k  bottom=3k"]
    assert control[0] == ".control" and control[-1] == ".endc"


def test_circuit_holds_common_then_its_own_section():
    includes, sections, _ = deckrun.read_deck((CASES / "two_circuits.sp").read_text())
    text = deckrun.circuit_text("halves", includes, sections, "/h/header.spice", "/h/cells.spice", root="/project")
    lines = text.splitlines()
    assert lines[:4] == ["* halves", ".include /h/header.spice", ".include /h/cells.spice",
                         ".include /project/tests/cases/deckrun/divider.spice"]
    assert lines.index("vdd   vdd  0  {vdd}") < lines.index("xdiv  vdd  out  divider  top=1k  bottom=1k")
    assert "bottom=3k" not in text
    assert lines[-1] == ".end"


def test_common_is_no_circuit_of_its_own():
    includes, sections, _ = deckrun.read_deck((CASES / "two_circuits.sp").read_text())
    with pytest.raises(BenchError, match="no circuit section common"):
        deckrun.circuit_text("common", includes, sections, "h", "n")


@pytest.mark.parametrize("case, reason", [
    ("loose_element.sp", "outside every section"),
    ("open_section.sp", "inside section one"),
    ("no_control.sp", "no control block"),
])
def test_garbled_decks_are_refused(case, reason):
    with pytest.raises(BenchError, match=reason):
        deckrun.read_deck((CASES / case).read_text())


def test_empty_deck_is_refused():
    with pytest.raises(BenchError, match="empty"):
        deckrun.read_deck("")


# ------------------------------------------------------------------ log

def test_listed_failed_measure_passes_and_figures_keep_their_text():
    figures = deckrun.check_log((CASES / "failed_measure.log").read_text(), ["lock_ta", "lock_tb", "lock_pp"])
    assert figures == [("fin_min_ghz", "4.4263"), ("lock_lo_4p7_pct", "10.5")]


def test_unlisted_failed_measure_voids_the_run():
    with pytest.raises(BenchError, match="lock_tb"):
        deckrun.check_log((CASES / "failed_measure.log").read_text(), ["lock_ta"])


def test_solver_trouble_voids_the_run():
    with pytest.raises(BenchError, match="singular matrix"):
        deckrun.check_log((CASES / "singular.log").read_text(), [])


def test_non_finite_figure_is_refused():
    with pytest.raises(BenchError, match="nan"):
        deckrun.check_log("range_min_pct = nan\n", [])


# ------------------------------------------------------------------ ngspice

@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_second_circuit_replaces_the_first(tmp_path):
    figures, cpu = deckrun.run(CASES / "two_circuits.sp", ["missing"], tmp_path,
                               CASES / "header.spice", CASES / "cells.spice")
    values = {name: float(text) for name, text in figures}
    assert values["half_ratio"] == pytest.approx(0.5, abs=1e-6)
    assert values["quarter_ratio"] == pytest.approx(0.75, abs=1e-6)
    assert cpu >= 0
    assert "bottom=1k" not in (tmp_path / "quarters.cir").read_text()


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_missing_measure_fails_the_live_run(tmp_path):
    with pytest.raises(BenchError, match="missing"):
        deckrun.run(CASES / "two_circuits.sp", [], tmp_path, CASES / "header.spice", CASES / "cells.spice")
