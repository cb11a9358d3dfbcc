# ============================================================================
# test_lane_bench.py  Sources and waveform helpers of the lane bench
# ============================================================================

import importlib.util
import re
from pathlib import Path

import numpy as np
import pytest

from fesduplex import extract, measure

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("lane", ROOT / "benches" / "lane" / "lane.py")
lane = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(lane)
UI = lane.UI


def nrz(bits, start, edge=15e-12, step=1e-12, tail=4):
    """Waveform of a PWL as ngspice would draw it, on a fine grid."""
    points = extract.pwl(bits, start, -0.1, 0.1, edge=edge)
    time = np.arange(0.0, start + (len(bits) + tail) * UI, step)
    knots = np.array(points + [(time[-1] + 1e-9, points[-1][1])])
    return time, np.interp(time, knots[:, 0], knots[:, 1])


# ============================================================================
# Phase of our data against the far end's
# ============================================================================

def test_own_bits_leave_one_word_after_capture():
    # Word 0 is captured on the ck2 edge at T0 + 8 UI, and bit 0 leaves in
    # the slot that p0 opens half a ck2 period later
    assert lane.own_launch(0) == pytest.approx(lane.T0 + 12 * UI)
    assert lane.own_launch(9) == pytest.approx(lane.T0 + 21 * UI)


@pytest.mark.parametrize("phase, offset", [(0.632, 23e-12), (0.75, 15.625e-12),
                                           (0.25, 46.875e-12), (0.0, 0.0), (-0.25, 15.625e-12)])
def test_far_offset_of_a_model_phase(phase, offset):
    assert lane.far_offset(phase) == pytest.approx(offset, abs=1e-18)
    assert lane.model_phase(offset) == pytest.approx(phase % 1.0, abs=1e-9)


def test_far_offset_round_trip_and_range():
    for phase in np.arange(8) / 8:
        offset = lane.far_offset(phase)
        assert 0.0 <= offset < UI
        assert lane.model_phase(offset) == pytest.approx(phase, abs=1e-9)
    with pytest.raises(lane.BenchError):
        lane.far_offset(1.5)


@pytest.mark.parametrize("phase, quiet", [(0.25, 3), (0.0, 4), (0.875, 3)])
def test_model_streams_launch_our_bits_at_their_slots(phase, quiet):
    plan = lane.plans(offset=lane.far_offset(phase))[1]
    streams = lane.model_streams(plan)
    assert streams["phase_ui"] == pytest.approx(phase, abs=1e-9)
    own = streams["own_bits"]
    assert np.all(own[:quiet] == 0.5)

    # Model bit k launches at far_start + (k + phase) UI; our deck bit i must sit
    # at the index whose launch is own_launch(i), word 0 sent twice before it
    for index in (0, 5, 40):
        k = quiet + lane.WORD_SLOTS + index
        assert plan["far_start"] + (k + streams["phase_ui"]) * UI == pytest.approx(lane.own_launch(index))
        assert own[k] == plan["own"][index]
    assert np.array_equal(own[quiet:quiet + 8], plan["own"][:8])
    assert streams["far_bits"] is plan["far"]
    assert streams["neighbour_launch_ui"] == {name: pytest.approx(7 / 62.5) for name in plan["neighbours"]}


def test_far_start_follows_the_offset():
    for offset in (0.0, 23e-12, 60e-12):
        decks = lane.plans(offset=offset)
        assert all(deck["far_start"] == pytest.approx(lane.T0 + offset) for deck in decks)
        for key in ("rx_positions", "far_positions"):
            covered = sorted(p for deck in decks for p in lane.positions(deck[key]))
            assert covered == list(range(127))


# ============================================================================
# Waveform helpers
# ============================================================================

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


def own_echo(edge, skew, tau=None, vdd=0.7):
    """Pad and inverted replica of our own bits, the replica skew later."""
    sent = measure.prbs7(200, 0x7F)
    time, wave = nrz(sent[9:], 100e-12, edge=edge, step=0.25e-12)
    late = np.interp(time - skew, time, wave)
    if tau is not None:
        # A single pole behind the ramp leaves a slow tail on every edge
        step = time[1] - time[0]
        share = step / tau
        for index in range(1, wave.size):
            wave[index] = wave[index - 1] + share * (wave[index] - wave[index - 1])
    return time, {"v(pad)": vdd / 2 + wave, "v(xlane.rep)": vdd / 2 - late}, sent


def test_pad_figures_read_edge_settling_and_skew():
    time, wave, sent = own_echo(edge=15e-12, skew=2e-12)
    found = lane.pad_figures(time, wave, (100e-12 + 10 * UI, 40), sent, 0.7)
    assert found["pad_swing"] == pytest.approx(0.2, rel=1e-3)
    assert found["replica_skew"] == pytest.approx(2e-12, abs=0.05e-12)
    # A 15 ps linear edge: 20-80% in 9 ps, within 5% 6.75 ps after the 50% point
    assert found["pad_edge"] == pytest.approx(9e-12, abs=0.05e-12)
    assert found["pad_settle"] == pytest.approx(6.75e-12, abs=0.05e-12)


def test_pad_figures_fail_on_an_edge_that_does_not_settle():
    time, wave, sent = own_echo(edge=15e-12, skew=0.0, tau=35e-12)
    with pytest.raises(lane.BenchError, match="settled"):
        lane.pad_figures(time, wave, (100e-12 + 10 * UI, 40), sent, 0.7)


def test_recover_fails_without_enough_bits():
    sent = measure.prbs7(200, 0x35)
    time, wave = nrz(sent, 100e-12)
    with pytest.raises(lane.BenchError):
        lane.recover(time, wave, 0.0, sent, 100e-12, 40)


# ============================================================================
# Ports and codes
# ============================================================================

def lane_file(tmp_path, dly_bits):
    text = (ROOT / "spice" / "lane.sp").read_text()
    ports = lane.lane_ports()
    old = " ".join(port for port in ports if port.startswith("dly"))
    new = " ".join(f"dly{index}" for index in range(dly_bits))
    path = tmp_path / "lane.sp"
    path.write_text(text.replace(old, new))
    return path


def test_ports_of_the_project_lane():
    ports = lane.lane_ports()
    widths = lane.code_widths(ports)
    assert ports[:3] == ["d0", "d1", "d2"] and ports[-2:] == ["vdd", "vss"]
    assert widths["seg"] == 8 and widths["rep"] == 6 and widths["pk"] == 4 and widths["vose"] == 6


@pytest.mark.parametrize("dly_bits", [6, 7])
def test_dly_width_follows_the_lane_ports(tmp_path, dly_bits):
    ports = lane.lane_ports(lane_file(tmp_path, dly_bits))
    widths = lane.code_widths(ports)
    assert widths["dly"] == dly_bits
    top = (1 << dly_bits) - 1
    codes = dict(lane.CODES, dly=top)
    line = lane.lane_instance(ports, lane.check_codes(codes, widths), widths)
    nets = dict(zip(ports, line.split()[1:-1]))
    assert [nets[f"dly{index}"] for index in range(dly_bits)] == ["vdd"] * dly_bits
    with pytest.raises(lane.BenchError, match="outside"):
        lane.check_codes(dict(lane.CODES, dly=top + 1), widths)


def test_instance_ties_codes_by_port_name():
    ports = lane.lane_ports()
    widths = lane.code_widths(ports)
    codes = dict(lane.CODES, rep=34, pk=6, vose=-5, voso=3)
    nets = dict(zip(ports, lane.lane_instance(ports, codes, widths).split()[1:-1]))
    assert [nets[f"rep{index}"] for index in range(6)] == ["0", "vdd", "0", "0", "0", "vdd"]
    assert [nets[f"pk{index}"] for index in range(4)] == ["0", "vdd", "vdd", "0"]
    assert [nets[f"vose{index}"] for index in range(3)] == ["vdd", "0", "vdd"] and nets["vsigne"] == "vdd"
    assert [nets[f"voso{index}"] for index in range(3)] == ["vdd", "vdd", "0"] and nets["vsigno"] == "0"
    assert nets["quiet"] == nets["rquiet"] == nets["vss"] == "0"
    assert nets["pad"] == "pad" and nets["rclk"] == "rclk"


def test_instance_rejects_an_unknown_port():
    ports = lane.lane_ports() + ["trim0"]
    with pytest.raises(lane.BenchError, match="trim0"):
        lane.lane_instance(ports, lane.CODES, lane.code_widths(ports))


@pytest.mark.parametrize("change", [{"rep": 64}, {"pk": -1}, {"vose": 64}, {"voso": -64},
                                    {"dly": 1.5}, {"seg": True}, {"extra": 1}])
def test_bad_codes_fail(change):
    widths = lane.code_widths(lane.lane_ports())
    with pytest.raises(lane.BenchError):
        lane.check_codes(dict(lane.CODES, **change), widths)
    codes = dict(lane.CODES)
    del codes["rep"]
    with pytest.raises(lane.BenchError, match="missing"):
        lane.check_codes(codes, widths)


def test_lane_file_without_the_subcircuit(tmp_path):
    path = tmp_path / "lane.sp"
    path.write_text("* nothing here\n.subckt other a b\n.ends\n")
    with pytest.raises(lane.BenchError, match="no .subckt lane"):
        lane.lane_ports(path)
    with pytest.raises(lane.BenchError, match="missing"):
        lane.lane_ports(tmp_path / "absent.sp")


def test_codes_from_the_command_line(tmp_path):
    assert lane.read_codes(None) == lane.CODES
    text = '{"seg": 255, "rep": 30, "pk": 9, "dly": 100, "vose": -3, "voso": 2}'
    assert lane.read_codes(text)["dly"] == 100
    path = tmp_path / "codes.json"
    path.write_text(text)
    assert lane.read_codes(str(path))["pk"] == 9
    with pytest.raises(lane.BenchError, match="JSON"):
        lane.read_codes('{"seg": 255,')
    with pytest.raises(lane.BenchError, match="neither"):
        lane.read_codes(str(tmp_path / "absent.json"))


def test_run_lane_rejects_bad_arguments(tmp_path):
    env = {"SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n", "SIGNOFF_VDD": "0.7", "SIGNOFF_CORNER": "tt"}
    with pytest.raises(lane.BenchError, match="SIGNOFF_VDD"):
        lane.run_lane(dict(env, SIGNOFF_VDD=""), lane.CODES, tmp_path)
    with pytest.raises(lane.BenchError, match="workers"):
        lane.run_lane(env, lane.CODES, tmp_path, workers=0)
    with pytest.raises(lane.BenchError, match="outside"):
        lane.run_lane(env, dict(lane.CODES, pk=16), tmp_path)


# ============================================================================
# Deck plans and compare windows
# ============================================================================

def test_decks_cover_each_prbs_position_once():
    decks = lane.plans()
    for direction, seed, stream, window in (("rx", "far", "far_prbs", "rx_window"),
                                            ("far", "own", "own", "far_window")):
        covered = sorted(p for deck in decks for p in lane.positions(deck[f"{direction}_positions"]))
        assert covered == list(range(127))
        period = measure.prbs7(127, lane.SEEDS[seed])
        for deck in decks:
            first, count = deck[window]
            expected = period[lane.positions(deck[f"{direction}_positions"])]
            assert np.array_equal(deck[stream][first:first + count], expected)


def test_echo_deck_streams_start_at_the_head_of_the_period():
    echo = lane.plans()[0]
    assert np.array_equal(echo["own"][:127], measure.prbs7(127, lane.SEEDS["own"]))
    assert np.array_equal(echo["far_prbs"][:127], measure.prbs7(127, lane.SEEDS["far"])[:echo["far_prbs"].size])


def test_positions_wrap_at_the_period():
    assert lane.positions((125, 4)) == [125, 126, 0, 1]


def deck_sources(text):
    """Name to (kind, PWL points) of every pwl source in a deck text."""
    found = {}
    for line in text.replace("\n+", " ").splitlines():
        words = line.split()
        if not words or "pwl(" not in line:
            continue
        body = line.split("pwl(", 1)[1].rsplit(")", 1)[0].replace("time,", "").replace(",", " ")
        values = np.array([float(value) for value in body.split()])
        found[words[0]] = (line[0], values.reshape(-1, 2))
    return found


def first_crossing(points, level):
    for (t0, v0), (t1, v1) in zip(points[:-1], points[1:]):
        if v0 < level < v1:
            return t0 + (level - v0) / (v1 - v0) * (t1 - t0)
    raise AssertionError("no rising crossing")


def test_deck_sources_keep_breakpoints_only_on_the_far_data():
    env = {"SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n", "SIGNOFF_VDD": "0.7", "SIGNOFF_CORNER": "tt"}
    plan = lane.plans(offset=lane.far_offset(0.6875))[1]
    text, saves = lane.deck(env, plan, lane.CODES, {"xlane.xrx.vbn": 0.4})
    sources = deck_sources(text)
    assert sorted(name for name, (kind, _) in sources.items() if kind == "V") == ["Vdd", "Vfar", "Vmid"]
    assert {name for name, _ in lane.TX_SOURCES} <= set(sources)
    assert not re.search(r"^V\S* .*pulse\(", text, flags=re.MULTILINE)

    # Every B source holds its last level past the stop time
    for name, (kind, points) in sources.items():
        if kind == "B":
            assert points[-1, 0] > plan["tstop"] and points[-1, 1] == points[-2, 1], name

    # Clock phases: p90 one UI after p0, the forwarded clock a quarter period after the far data
    p0, p90 = (first_crossing(sources[name][1], 0.35) for name in ("Bp0", "Bp90"))
    assert p90 - p0 == pytest.approx(UI, abs=1e-16) and p0 == pytest.approx(lane.T0, abs=1e-16)
    assert first_crossing(sources["Bfckp"][1], 0.35) == pytest.approx(plan["far_start"] + UI / 2, abs=1e-16)
    assert first_crossing(sources["Bfckn"][1], 0.35) == pytest.approx(plan["far_start"] + 1.5 * UI, abs=1e-16)

    # Only the written vectors are kept
    save = next(line for line in text.splitlines() if line.startswith(".save "))
    assert save.split()[1:] == saves
    assert f"run\nrusage traniter tranpoints\nwrdata lane.txt {' '.join(saves)}" in text


LOG = """Transient iterations = 17321
Circuit Equations = 8721
Transient timepoints = 4319
Transient iterations for the last time point = 0
"""


def test_solver_counts_read_the_rusage_lines():
    assert lane.solver_counts(LOG) == {"iterations": 17321, "time_points": 4319}


@pytest.mark.parametrize("log", [LOG.replace("Transient timepoints = 4319", ""),
                                 LOG.replace("= 17321", "= many"), ""])
def test_solver_counts_fail_without_their_lines(log):
    with pytest.raises(lane.BenchError, match="solver counts"):
        lane.solver_counts(log)


def test_decks_take_equal_time():
    echo, duplex = lane.plans()
    assert echo["echo"] is not None and duplex["echo"] is None
    assert echo["tstop"] == pytest.approx(duplex["tstop"], abs=UI)
    quiet = lane.ECHO_FROM + lane.ECHO_BITS + lane.ECHO_GUARD
    assert np.all(echo["far"][:quiet] == 0.5) and np.all(echo["far"][quiet:] != 0.5)


@pytest.mark.parametrize("split", [0, 127])
def test_plan_rejects_an_empty_share(split):
    with pytest.raises(lane.BenchError):
        lane.plans(split)


def test_window_errors_count_inside_and_beside():
    sent = measure.prbs7(60, 0x35)
    received = sent[3:].copy()
    received[[5, 20, 50]] ^= 1
    # received[k] is sent[k + 3]: errors at sent 8, 23 and 53
    found = lane.window_errors(sent, received, 3, 10, 40, margin=4)
    assert found == {"errors": 1, "bits": 40, "beside": 2}
    found = lane.window_errors(sent, received, 3, 0, 20, margin=4)
    assert found == {"errors": 1, "bits": 17, "beside": 1}
    assert lane.window_errors(sent, received, 4, 10, 40)["errors"] > 10


# ============================================================================
# Runner
# ============================================================================

def test_run_timed_reports_own_cpu(tmp_path):
    deck = ("cpu\nR1 a 0 1k\nV1 a 0 pulse(0 1 0 1n 1n 5n 10n)\n.tran 1p 200n\n"
            ".control\nrun\nquit\n.endc\n.end\n")
    from fesduplex import ngspice
    _, usage = ngspice.run_timed(deck, tmp_path, name="cpu")
    assert usage["cpu_s"] > 0 and usage["memory_mb"] > 1
    with pytest.raises(ngspice.SimulationError):
        ngspice.run_timed("bad\nR1 a 0\n.tran 1p 1n\n.end\n", tmp_path, name="bad")
