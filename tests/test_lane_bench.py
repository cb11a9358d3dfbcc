# ============================================================================
# test_lane_bench.py  Sources and waveform helpers of the lane bench
# ============================================================================

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from fesduplex import measure

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("lane", ROOT / "benches" / "lane" / "lane.py")
lane = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(lane)
UI = lane.UI


def nrz(bits, start, edge=15e-12, step=1e-12, tail=4):
    """Waveform of a PWL as ngspice would draw it, on a fine grid."""
    points = lane.pwl(bits, start, -0.1, 0.1, edge=edge)
    time = np.arange(0.0, start + (len(bits) + tail) * UI, step)
    knots = np.array(points + [(time[-1] + 1e-9, points[-1][1])])
    return time, np.interp(time, knots[:, 0], knots[:, 1])


# ============================================================================
# Sources
# ============================================================================

def test_pwl_edges_are_centred_on_bit_boundaries():
    points = lane.pwl([0, 1, 1, 0], 100e-12, 0.0, 0.7)
    assert points[0] == (0.0, 0.0)
    assert points[1] == pytest.approx((100e-12 + UI - 7.5e-12, 0.0))
    assert points[2] == pytest.approx((100e-12 + UI + 7.5e-12, 0.7))
    assert points[3] == pytest.approx((100e-12 + 3 * UI - 7.5e-12, 0.7))
    assert points[4] == pytest.approx((100e-12 + 3 * UI + 7.5e-12, 0.0))


def test_pwl_quiet_bits_sit_at_mid_supply():
    points = lane.pwl([0.5, 0.5, 1], 0.0, 0.0, 0.7)
    assert points[0][1] == pytest.approx(0.35)
    assert points[-1][1] == pytest.approx(0.7)


def test_pulse_crosses_half_supply_at_its_delay():
    text = lane.pulse("Vck", "ck", 125e-12, 200e-12, 0.7)
    fields = text.split("pulse(")[1].split(")")[0].split()
    delay, rise, width = float(fields[2]), float(fields[3]), float(fields[5])
    assert delay + rise / 2 == pytest.approx(200e-12)
    assert delay + rise + width + rise / 2 == pytest.approx(200e-12 + 62.5e-12)


def test_code_nets_put_bit_zero_first():
    assert lane.code_nets(6, 4) == ["0", "vdd", "vdd", "0"]
    assert lane.code_nets(1, 3) == ["vdd", "0", "0"]


# ============================================================================
# Waveform helpers
# ============================================================================

def test_crossings_find_each_edge_and_its_sense():
    time = np.linspace(0.0, 1e-9, 10001)
    wave = np.cos(2 * np.pi * 4e9 * time)
    rising = lane.crossings(time, wave, 0.0, rising=True)
    falling = lane.crossings(time, wave, 0.0, rising=False)
    assert rising == pytest.approx([187.5e-12, 437.5e-12, 687.5e-12, 937.5e-12], abs=0.2e-12)
    assert falling == pytest.approx([62.5e-12, 312.5e-12, 562.5e-12, 812.5e-12], abs=0.2e-12)
    assert lane.crossings(time, wave, 0.5, rising=True)[0] == pytest.approx(
        (1 - 1 / 6) * 250e-12, abs=0.2e-12)


def test_grid_fit_recovers_origin_and_step():
    instants = 40e-12 + UI * np.arange(20) + np.tile([0.3e-12, -0.3e-12], 10)
    origin, step = lane.grid_fit(instants)
    assert origin == pytest.approx(40e-12, abs=0.2e-12)
    assert step == pytest.approx(UI, rel=1e-3)


def test_recover_finds_lag_and_eye():
    sent = measure.prbs7(200, 0x35)
    time, wave = nrz(sent[17:], 100e-12)
    found, shape, _, _ = lane.recover(time, wave, 0.0, sent, 100e-12, 150)
    assert found["errors"] == 0
    assert found["lag"] == 17
    assert shape["height"] == pytest.approx(0.2, abs=0.01)
    assert shape["width_ui"] == pytest.approx(1.0, abs=0.03)


def test_recover_eye_shrinks_with_a_slow_edge():
    sent = measure.prbs7(200, 0x35)
    time, wave = nrz(sent[17:], 100e-12, edge=60e-12)
    _, shape, _, _ = lane.recover(time, wave, 0.03, sent, 100e-12, 150)
    # A 60 ps edge of 0.2 V crosses 30 mV 9 ps from its centre, late on a
    # rising edge and early on a falling one, so 18 ps of the UI close.
    assert shape["height"] == pytest.approx(0.2, abs=0.01)
    assert shape["left_ui"] == pytest.approx(9 / 62.5, abs=0.01)
    assert shape["right_ui"] == pytest.approx(1 - 9 / 62.5, abs=0.01)
    assert shape["width_ui"] == pytest.approx(1 - 18 / 62.5, abs=0.01)


def test_recover_counts_planted_errors():
    sent = measure.prbs7(200, 0x35)
    received = sent[5:].copy()
    received[[30, 90]] ^= 1
    time, wave = nrz(received, 100e-12)
    found, _, _, _ = lane.recover(time, wave, 0.0, sent, 100e-12, 150)
    assert found["errors"] == 2
    assert found["lag"] == 5


def test_recover_fails_without_enough_bits():
    sent = measure.prbs7(200, 0x35)
    time, wave = nrz(sent, 100e-12)
    with pytest.raises(lane.BenchError):
        lane.recover(time, wave, 0.0, sent, 100e-12, 40)


def test_environment_must_come_from_signoff(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(lane.BenchError, match="missing"):
        lane.environment()
