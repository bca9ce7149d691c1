# ---------------------------------------------------------------------------
# test_spur.py   Known-answer tests of the spur bench's helpers
# ---------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import spur  # noqa: E402
from spicerun import BenchError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "spur"


# ------------------------------------------------------------------ netlist

def test_ports_join_continuation_and_drop_parameters():
    text = (CASES / "ports.spice").read_text()
    assert spur.subckt_ports(text, "pfd") == ["vdd", "vss", "ref", "fb", "up", "dn", "pump_en"]
    assert spur.subckt_ports(text, "cp") == ["vdd", "vss", "up", "dn", "icp1", "icp0", "icp_ref", "vctrl"]


def test_missing_subcircuit_is_refused():
    with pytest.raises(BenchError, match="no subcircuit"):
        spur.subckt_ports((CASES / "ports.spice").read_text(), "vco")


def test_instance_ties_ports_by_name():
    line = spur.instance("xpfd", "pfd", ["vdd", "vss", "ref", "fb", "up", "dn", "pump_en"],
                         {"vdd": "vdd", "vss": "0", "ref": "ref", "fb": "fb", "up": "up", "dn": "dn", "pump_en": "vdd"})
    assert line == "xpfd vdd 0 ref fb up dn vdd pfd"


def test_instance_refuses_an_unknown_port():
    with pytest.raises(BenchError, match="enable"):
        spur.instance("xcp", "cp", ["vdd", "enable"], {"vdd": "vdd"})


def test_tuning_node_of_the_project_vco():
    assert spur.tuning_node((ROOT / "spice" / "vco.spice").read_text()) == "vtune"


def test_tuning_node_through_a_plain_resistor():
    assert spur.tuning_node((CASES / "plain_feed.spice").read_text()) == "node_t"


def test_two_feed_resistors_are_refused():
    with pytest.raises(BenchError, match="2 resistors"):
        spur.tuning_node((CASES / "two_feeds.spice").read_text())


# ------------------------------------------------------------------ ripple

# The third harmonic leaks into the cubic drift by 0.2% over 12 cycles.
@pytest.mark.parametrize("cycles, tolerance", [(spur.CYCLES, 3e-3), (20, 1e-3)])
def test_tone_recovers_amplitude_under_drift(cycles, tolerance):
    frequency = 153.125e6
    time = np.linspace(0, cycles / frequency, 40001)
    ramp = 1.1 + 2e-3 * time * frequency / cycles + 5e-4 * (time * frequency / cycles) ** 2
    value = ramp + 50e-6 * np.sin(2 * np.pi * frequency * time + 0.3) + 20e-6 * np.sin(6 * np.pi * frequency * time)
    amplitude, drift = spur.tone(time, value, frequency, 0, cycles / frequency)
    assert amplitude == pytest.approx(50e-6, rel=tolerance)
    assert drift == pytest.approx(2.5e-3, rel=1e-2)


def test_tone_refuses_a_window_outside_the_run():
    time = np.linspace(0, 1e-7, 1001)
    with pytest.raises(BenchError, match="not inside"):
        spur.tone(time, np.zeros_like(time), 153.125e6, 0, 2e-7)


# ------------------------------------------------------------------ lock point

def test_lock_point_on_a_straight_tuning_curve():
    def frequency_of(control):
        return 4.85e9 + 180e6 * (control - 0.9)

    lock, gain, points = spur.lock_point(frequency_of, 0.9, frequency_of(0.9), 4.9e9, 0.35, 1.45)
    assert lock == pytest.approx(0.9 + 50e6 / 180e6)
    assert gain == pytest.approx(180e6)
    assert len(points) == 3


def test_lock_point_moves_a_misplaced_pair_once():
    def frequency_of(control):
        return 4.85e9 + 100e6 * (control - 0.9)

    lock, gain, points = spur.lock_point(frequency_of, 0.9, frequency_of(0.9), 4.9e9, 0.35, 1.45)
    assert lock == pytest.approx(1.4)
    assert gain == pytest.approx(100e6)
    assert len(points) == 5


def test_lock_point_outside_the_window_is_refused():
    def frequency_of(control):
        return 4.5e9 + 180e6 * (control - 0.9)

    with pytest.raises(BenchError, match="outside the pump's window"):
        spur.lock_point(frequency_of, 0.9, frequency_of(0.9), 4.9e9, 0.35, 1.45)


# ------------------------------------------------------------------ coils

def test_shorted_coil_keeps_resistance_and_drops_inductance():
    text = spur.shorted_coil((ROOT / "spice" / "coil_vco.spice").read_text(), "coil_vco")
    lines = text.splitlines()
    assert lines[0] == ".subckt coil_vco_shorted tank_p tank_n ct"
    assert lines[-1] == ".ends coil_vco_shorted"
    assert "rl_p tank_p series_p 1m" in lines
    assert "r_p series_p ct 1.257" in lines
    assert not any(line.startswith("l") for line in lines)


# ------------------------------------------------------------------ held start

def test_held_state_moves_the_excess_phase_on():
    state = spur.held_state(CASES / "held.ic", 0.25, 1.89).splitlines()
    assert ".ic v(vctrl)=1.06613" in state
    assert ".ic v(excess)=0.25" in state
    assert len(state) == 5


def test_held_state_refuses_a_set_detector():
    with pytest.raises(BenchError, match="not reset"):
        spur.held_state(CASES / "held_up.ic", 0.25, 1.89)


def test_held_state_refuses_a_missing_file():
    with pytest.raises(BenchError, match="no node voltages"):
        spur.held_state(CASES / "absent.ic", 0.25, 1.89)


# ------------------------------------------------------------------ probes

def test_resting_lag_between_the_straddling_probes():
    lags = (-4e-12, 4e-12, 12e-12)
    assert spur.resting_lag(lags, [-1.5e-15, 0.1e-15, 2.2e-15]) == pytest.approx(3.5e-12)


def test_resting_lag_refuses_probes_on_one_side():
    with pytest.raises(BenchError, match="straddle"):
        spur.resting_lag((-4e-12, 4e-12, 12e-12), [0.5e-15, 1.5e-15, 2.5e-15])


def test_resting_lag_refuses_an_implausible_gain():
    with pytest.raises(BenchError, match="charge per unit lag"):
        spur.resting_lag((-4e-12, 4e-12, 12e-12), [-20e-15, 20e-15, 60e-15])


def test_start_phase_puts_the_fb_edge_at_the_lag():
    period = 1 / spur.REF_TARGET
    phase = spur.start_phase(10e-12, 0.5e-9, 230e-12, 560e-12)
    sine_crossing = (1 - phase) * period
    assert sine_crossing + 560e-12 == pytest.approx(0.5e-9 + spur.REF_EDGE / 2 + 230e-12 + 10e-12)
