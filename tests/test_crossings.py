# ---------------------------------------------------------------------------
# test_crossings.py   Known-answer tests of the crossing tables
# ---------------------------------------------------------------------------

import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc" / "plots"))
import crossings  # noqa: E402


# ------------------------------------------------------------------ run tree

def write_run(runs, bench, corner, values, cpu="cpu user=10.50 sys=0.25 wall=11.00\n", extracted=("dilfd",)):
    folder = runs / f"cross-{bench}-{corner}"
    (folder / "spec").mkdir(parents=True)
    (folder / "netlists").mkdir()
    lines = ["row,where,value,unit,netlist"]
    lines += [f"{name},{corner},{value},,schematic" for name, value in values]
    (folder / "spec" / "values.csv").write_text("\n".join(lines) + "\n")
    (folder / "time.txt").write_text(cpu)
    (folder / "netlists" / "vco.schematic.spice").write_text("* vco\n")
    for block in extracted:
        (folder / "netlists" / f"{block}.spice").write_text(f"* {block}, extracted by the project\n")
    return folder


def full_tree(runs, value_of):
    rows = [row for row in crossings.load_rows(crossings.CONFIG) if crossings.bench_of(row) in crossings.BENCHES]
    for bench in crossings.BENCHES:
        for corner, _, _ in crossings.CROSSINGS:
            values = [(row["name"], value_of(row, corner)) for row in rows if crossings.bench_of(row) == bench]
            write_run(runs, bench, corner, values)
    return rows


def inside(row, corner):
    if "min" in row and "max" in row:
        return (row["min"] + row["max"]) / 2
    return row["min"] * 1.5 + 1 if "min" in row else row["max"] * 0.5


# ------------------------------------------------------------------ worst figure

def test_worst_is_nearer_the_lower_limit_in_either_order():
    row = {"min": 1.2}
    assert crossings.worst(row, [1.354, 1.332]) == ("1.332", True)
    assert crossings.worst(row, [1.332, 1.354]) == ("1.332", True)


def test_worst_is_nearer_the_upper_limit_in_either_order():
    row = {"max": 2.4}
    assert crossings.worst(row, [2.328, 2.261]) == ("2.328", True)
    assert crossings.worst(row, [2.261, 2.328]) == ("2.328", True)


def test_window_picks_the_nearer_edge_and_flags_a_miss():
    row = {"min": 170.0, "max": 230.0}
    assert crossings.worst(row, [225.0, 180.0]) == ("225", True)
    assert crossings.worst(row, [160.0, 200.0]) == ("160, missed", False)
    assert crossings.worst(row, [200.0, 240.0]) == ("240, missed", False)


def test_missing_figure_is_not_met():
    assert crossings.worst({"min": 1.0}, []) == ("no figure", False)


# ------------------------------------------------------------------ inputs

def test_cpu_adds_user_and_system(tmp_path):
    folder = write_run(tmp_path, "pfd", "tt_rc_low", [], cpu="cpu user=42.31 sys=0.69 wall=42.58\n")
    assert crossings.load_cpu(folder) == pytest.approx(43.0)


def test_garbled_time_is_refused(tmp_path):
    folder = write_run(tmp_path, "pfd", "tt_rc_low", [], cpu="Command terminated by signal 9\n")
    with pytest.raises(crossings.RunError, match="no cpu"):
        crossings.load_cpu(folder)


def test_value_at_another_corner_is_refused(tmp_path):
    folder = write_run(tmp_path, "pfd", "tt_rc_low", [("own_pfd_sign", 1)])
    with pytest.raises(crossings.RunError, match="not tt_rc_high"):
        crossings.load_values(folder, "tt_rc_high")


def test_value_without_number_is_refused(tmp_path):
    folder = write_run(tmp_path, "pfd", "tt_rc_low", [("own_pfd_reset_pulse", "nan ps")])
    with pytest.raises(crossings.RunError, match="no number"):
        crossings.load_values(folder, "tt_rc_low")


def test_unmarked_netlist_is_refused(tmp_path):
    folder = write_run(tmp_path, "cp", "tt_rc_low", [], extracted=())
    (folder / "netlists" / "cp.spice").write_text("* cp\n")
    with pytest.raises(crossings.RunError, match="neither"):
        crossings.load_netlists(folder)


def test_netlist_kinds(tmp_path):
    folder = write_run(tmp_path, "vctrl_ac", "tt_rc_high", [])
    assert crossings.load_netlists(folder) == {"vco": "schematic", "dilfd": "extracted"}


# ------------------------------------------------------------------ tables

def test_tables_from_a_full_tree(tmp_path):
    rows = full_tree(tmp_path, inside)
    parts, misses = crossings.build(tmp_path)
    assert misses == []
    assert sum(line.startswith("   * - ") for line in parts["figures"]) == len(rows) + 1
    assert "The DILFD ran as its extracted layout and every other block as its schematic." in parts["commands"]
    total = 10.75 * len(crossings.BENCHES)
    assert parts["cpu"][-3:] == [f"     - {total:.1f}", f"     - {total:.1f}", ""]


def test_miss_at_one_crossing_is_listed(tmp_path):
    def value_of(row, corner):
        if row["name"] == "own_vctrl_load_min" and corner == "tt_rc_low":
            return 1.1
        return inside(row, corner)

    full_tree(tmp_path, value_of)
    _, misses = crossings.build(tmp_path)
    assert misses == [("own_vctrl_load_min", "tt RC low", "1.1, missed")]


def test_missing_run_fails(tmp_path):
    full_tree(tmp_path, inside)
    shutil.rmtree(tmp_path / "cross-bias-tt_rc_low")
    with pytest.raises(crossings.RunError, match="cross-bias-tt_rc_low"):
        crossings.build(tmp_path)


def test_parts_replace_between_markers_only():
    begin = crossings.MARKER.format(part="cpu", edge="begin")
    end = crossings.MARKER.format(part="cpu", edge="end")
    text = f"head\n{begin}\nold\n{end}\ntail\n"
    assert crossings.replace_parts(text, {"cpu": ["new"]}) == f"head\n{begin}\n\nnew\n{end}\ntail\n"
    with pytest.raises(crossings.RunError, match="markers"):
        crossings.replace_parts("head\n", {"cpu": ["new"]})
