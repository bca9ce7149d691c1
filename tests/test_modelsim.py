# ---------------------------------------------------------------------------
# test_modelsim.py   Trace reading and loop figures on known traces
# ---------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import modelparams  # noqa: E402
import modelsim  # noqa: E402

PERIOD_PS = 6400.0
RELEASE_PS = 10000.0


def write_trace(path, errors_ps, lock, vctrl=0.9, end=True, fb=True):
    """A trace with one ref edge a cycle from the release and fb offset by errors_ps."""
    lines = ["# txclk_model trace, times in ps", f"release {RELEASE_PS:.6f}"]
    for k, (error, locked) in enumerate(zip(errors_ps, lock)):
        ref = RELEASE_PS + (k + 1) * PERIOD_PS
        volts = vctrl[k] if np.ndim(vctrl) else vctrl
        lines.append(f"r {ref:.6f} {volts:.6f} 0.9 0.9 4.9e+09 4 {locked} {locked} 32 27 0")
        if fb:
            lines.append(f"f {ref + error:.6f}")
    if end:
        lines.append(f"end {RELEASE_PS + (len(lock) + 1) * PERIOD_PS:.6f} 0")
    Path(path).write_text("\n".join(lines) + "\n")
    return path


def test_phase_errors_pick_the_nearest_fb_edge():
    ref = np.array([0.0, 10.0, 20.0, 30.0])
    fb = np.array([-1.0, 12.0, 19.5, 37.0])
    errors = modelsim.phase_errors(ref, fb)
    assert np.allclose(errors[:3], [-1.0, 2.0, -0.5])
    assert np.isnan(errors[3])


def test_lock_time_is_the_later_of_flag_and_phase(tmp_path):
    cycles = 300
    errors = np.where(np.arange(cycles) < 120, 400.0, 10.0)
    errors[150] = -60.0
    lock = (np.arange(cycles) >= 100).astype(int)
    trace = modelsim.Trace(write_trace(tmp_path / "a.trace", errors, lock))
    assert modelsim.lock_time(trace) == pytest.approx(152 * PERIOD_PS * 1e-12)

    # and in the other order, the flag last
    lock = (np.arange(cycles) >= 200).astype(int)
    trace = modelsim.Trace(write_trace(tmp_path / "b.trace", errors, lock))
    assert modelsim.lock_time(trace) == pytest.approx(201 * PERIOD_PS * 1e-12)


def test_lock_time_refuses_a_run_without_held_lock(tmp_path):
    cycles = 300
    errors = np.full(cycles, 5.0)
    lock = np.ones(cycles, dtype=int)
    lock[-1] = 0
    with pytest.raises(modelsim.ModelError):
        modelsim.lock_time(modelsim.Trace(write_trace(tmp_path / "a.trace", errors, lock)))
    errors[-10] = 80.0
    with pytest.raises(modelsim.ModelError):
        modelsim.lock_time(modelsim.Trace(write_trace(tmp_path / "b.trace", errors, np.ones(cycles, dtype=int))))
    with pytest.raises(modelsim.ModelError):
        modelsim.lock_time(modelsim.Trace(write_trace(tmp_path / "c.trace", errors, np.ones(cycles, dtype=int), fb=False)))


def test_vctrl_margin_takes_the_nearer_edge(tmp_path):
    params = modelparams.nominal()
    cycles = 100
    low = np.full(cycles, 0.41)
    low[-5] = 0.40
    trace = modelsim.Trace(write_trace(tmp_path / "a.trace", np.zeros(cycles), np.ones(cycles, dtype=int), low))
    assert modelsim.vctrl_margin(trace, params) == pytest.approx(0.40 - params["pump_lo_v"])
    high = np.full(cycles, 1.38)
    trace = modelsim.Trace(write_trace(tmp_path / "b.trace", np.zeros(cycles), np.ones(cycles, dtype=int), high))
    assert modelsim.vctrl_margin(trace, params) == pytest.approx(params["pump_hi_v"] - 1.38)
    lock = np.ones(cycles, dtype=int)
    lock[-3] = 0
    trace = modelsim.Trace(write_trace(tmp_path / "c.trace", np.zeros(cycles), lock, high))
    with pytest.raises(modelsim.ModelError):
        modelsim.vctrl_margin(trace, params)


def test_unfinished_or_garbled_trace_fails(tmp_path):
    path = write_trace(tmp_path / "a.trace", np.zeros(10), np.ones(10, dtype=int), end=False)
    with pytest.raises(modelsim.ModelError):
        modelsim.Trace(path)
    path = write_trace(tmp_path / "b.trace", np.zeros(10), np.ones(10, dtype=int))
    path.write_text(path.read_text().replace("r 16400", "r 16x00"))
    with pytest.raises(modelsim.ModelError):
        modelsim.Trace(path)
    with pytest.raises(FileNotFoundError):
        modelsim.Trace(tmp_path / "missing.trace")


def test_status_and_flag_bits(tmp_path):
    trace = modelsim.Trace(write_trace(tmp_path / "a.trace", np.zeros(4), [0, 1, 1, 1]))
    assert list(trace.status_bit("lock")) == [0, 1, 1, 1]
    assert list(trace.status_bit("cal_fail")) == [0, 0, 0, 0]
    assert list(trace.flag("pump_en")) == [1, 1, 1, 1]
    assert list(trace.flag("preset")) == [0, 0, 0, 0]
