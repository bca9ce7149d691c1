# ---------------------------------------------------------------------------
# test_fits_model.py   Model bench figures on known traces and networks
# ---------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import looptf  # noqa: E402
import model  # noqa: E402
import modelsim  # noqa: E402
from spicerun import BenchError  # noqa: E402

PERIOD_PS = 6400.0
RELEASE_PS = 10000.0


def write_run(folder, index, cycles=400, leaves=0, bands=None, log=""):
    """A model trace and log of one reference frequency, locked from cycle 100 at 0.8 V."""
    lines = ["# txclk_model trace, times in ps", f"release {RELEASE_PS:.6f}"]
    for k in range(cycles):
        ref = RELEASE_PS + (k + 1) * PERIOD_PS
        band = 4 if bands is None else bands[k]
        locked = int(k >= 100)
        lines.append(f"r {ref:.6f} 0.8 0.8 0.8 4.9e+09 {band} {locked} {locked} 32 27 {leaves if k > 200 else 0}")
        lines.append(f"f {ref + (5.0 if locked else 300.0):.6f}")
    lines.append(f"end {RELEASE_PS + (cycles + 1) * PERIOD_PS:.6f} {leaves}")
    (folder / f"fref_{index:02d}.trace").write_text("\n".join(lines) + "\n")
    (folder / f"fref_{index:02d}.log").write_text(log)
    return modelsim.Trace(folder / f"fref_{index:02d}.trace")


PARAMS = {"pump_lo_v": 0.2, "pump_hi_v": 1.55}


def test_lock_point_reads_band_vctrl_time_and_margin(tmp_path):
    point = model.lock_point(write_run(tmp_path, 0), PARAMS, 0, tmp_path)
    assert point["band"] == 4
    assert point["vctrl_v"] == pytest.approx(0.8)
    assert point["margin_v"] == pytest.approx(0.6)
    assert point["lock_s"] == pytest.approx(101 * PERIOD_PS * 1e-12)
    assert point["fref_hz"] == pytest.approx(150e6)


def test_lock_point_fails_when_the_dilfd_left_its_range(tmp_path):
    with pytest.raises(BenchError):
        model.lock_point(write_run(tmp_path, 0, leaves=1), PARAMS, 0, tmp_path)
    with pytest.raises(BenchError):
        model.lock_point(write_run(tmp_path, 1, log="ERROR: DILFD out of lock at 3.2 us"), PARAMS, 1, tmp_path)


def test_lock_point_fails_when_the_band_still_moves(tmp_path):
    bands = [4] * 380 + [3] * 20
    with pytest.raises(BenchError):
        model.lock_point(write_run(tmp_path, 0, bands=bands), PARAMS, 0, tmp_path)


def loop_point(kvco, icp=200e-6):
    network = looptf.Network.from_branches(0.3e-12, [(1.9e3, 1.1e-12), (68e3, 0.7e-12)])
    bw, peaking = looptf.bandwidth_peaking(icp, 11e3, 92e-12, network, kvco)
    return {"icp_a": icp, "r_ohm": 11e3, "c1_f": 92e-12, "network": network, "kvco_hz_per_v": kvco,
            "bw_hz": bw, "peaking_db": peaking}


def test_rise_needed_lifts_the_lowest_bandwidth_to_the_floor():
    points = [loop_point(120e6), loop_point(200e6)]
    assert points[0]["bw_hz"] < model.BW_FLOOR
    factor, peaking = model.rise_needed(points)
    assert factor > 1
    bw, _ = looptf.bandwidth_peaking(200e-6 * factor, 11e3, 92e-12, points[0]["network"], 120e6)
    assert bw == pytest.approx(model.BW_FLOOR, rel=1e-4)
    assert peaking == pytest.approx(max(looptf.bandwidth_peaking(200e-6 * factor, 11e3, 92e-12, point["network"],
                                                                 point["kvco_hz_per_v"])[1] for point in points))


def test_rise_needed_is_one_when_the_floor_is_met():
    points = [loop_point(200e6), loop_point(220e6)]
    assert min(point["bw_hz"] for point in points) >= model.BW_FLOOR
    factor, peaking = model.rise_needed(points)
    assert factor == 1.0
    assert peaking == max(point["peaking_db"] for point in points)


def test_reference_sweep_covers_the_range_with_32_points():
    assert model.REFERENCES.size >= 32
    assert model.REFERENCES[0] == pytest.approx(150e6)
    assert model.REFERENCES[-1] == pytest.approx(156.25e6)
    assert np.all(np.diff(model.REFERENCES) > 0)
