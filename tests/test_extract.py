# ============================================================================
# test_extract.py  Deck writers and readers of the block extraction
# ============================================================================

import dataclasses
import importlib.util
import json
from pathlib import Path

import numpy as np
import pytest

from fesduplex import extract
from fesduplex.extract import DT, EDGE, UI, ExtractError

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model" / "model.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)


# ============================================================================
# Netlists and templates
# ============================================================================

NETLIST = """* cells
.subckt rx_clkdly_dl a y vdd vss
Np y a vdd vdd pmos_lvt l=21n nfin=2
.ends rx_clkdly_dl
.subckt rx_clkdly ck8 ck8b dly0 dly1 dly2 dly3 $ codes
+ dly4 dly5 dly6 cks cksb vdd vss
.ends rx_clkdly
"""


def test_ports_join_continuation_lines():
    assert extract.ports(NETLIST, "rx_clkdly") == [
        "ck8", "ck8b", "dly0", "dly1", "dly2", "dly3", "dly4", "dly5", "dly6",
        "cks", "cksb", "vdd", "vss"]
    assert extract.ports(NETLIST, "rx_clkdly_dl") == ["a", "y", "vdd", "vss"]


def test_ports_of_a_missing_cell_fail():
    with pytest.raises(ExtractError):
        extract.ports(NETLIST, "rx_amp")


def test_code_width_counts_the_bits():
    assert extract.code_width(extract.ports(NETLIST, "rx_clkdly"), "dly") == 7
    assert extract.code_width(["dly0", "dly1", "dly2", "dly3", "dly4", "dly5"], "dly") == 6


def test_code_width_fails_on_a_gap_or_no_pins():
    with pytest.raises(ExtractError):
        extract.code_width(["dly0", "dly2"], "dly")
    with pytest.raises(ExtractError):
        extract.code_width(["ck8", "cks"], "dly")


CELLS = """.subckt rx_slicer inp inn clk q vdd vss
Ntail tail clk vss vss nmos_lvt l=21n nfin=12
Ninp xp inp tail vss nmos_lvt l=21n nfin=8 nf=6 $ input pair
+ asej=4.277e-14
Ninn xn inn tail vss nmos_lvt l=21n nfin=8 nf=6 asej=4.277e-14
Cw_xp xp vss {0.15f*wire}
.ends rx_slicer
.subckt rx_deser de cks cksb vdd vss
Nr1p rkb1 cksb vdd vdd pmos_lvt l=21n nfin=2
Nr1n rkb1 cksb vss vss nmos_lvt l=21n nfin=2
Nr2p rk rkb1 vdd vdd pmos_lvt l=21n nfin=2
Cw_rkb1 rkb1 vss {0.15f*wire}
Cw_rk rk vss {0.15f*wire}
.ends rx_deser
"""


def test_input_load_copies_the_input_devices_with_held_sources():
    text = extract.input_load(CELLS, "rx_slicer", ("inp", "inn"), "slicer_inputs")
    lines = text.splitlines()
    assert lines[0] == ".subckt slicer_inputs inp inn vdd vss"
    assert "Ninp vdd inp hn vss nmos_lvt l=21n nfin=8 nf=6 asej=4.277e-14" in lines
    assert "Ninn vdd inn hn vss nmos_lvt l=21n nfin=8 nf=6 asej=4.277e-14" in lines
    assert not any(line.startswith("Ntail") for line in lines)
    assert "Vhn hn vss 0.15" in lines and lines[-1] == ".ends slicer_inputs"


def test_clock_load_keeps_the_first_stage_and_its_wire():
    lines = extract.clock_load(CELLS, "rx_deser", ("cks", "cksb"), "deser_clocks").splitlines()
    assert lines[1:4] == ["Nr1p rkb1 cksb vdd vdd pmos_lvt l=21n nfin=2",
                          "Nr1n rkb1 cksb vss vss nmos_lvt l=21n nfin=2",
                          "Cw_rkb1 rkb1 vss {0.15f*wire}"]
    assert len(lines) == 5


def test_stand_in_loads_fail_without_the_cell_or_its_devices():
    with pytest.raises(ExtractError):
        extract.input_load(CELLS, "rx_amp", ("inp", "inn"), "x")
    with pytest.raises(ExtractError):
        extract.clock_load(CELLS, "rx_deser", ("ck4",), "x")


def test_render_fills_every_field():
    assert extract.render("x @A@ y @B2@ {vdd}", A=1, B2="two") == "x 1 y two {vdd}"


def test_render_fails_on_missing_or_unused_fields():
    with pytest.raises(ExtractError):
        extract.render("x @A@ @B@", A=1)
    with pytest.raises(ExtractError):
        extract.render("x @A@", A=1, C=2)


# ============================================================================
# Sources
# ============================================================================

def test_pwl_edges_are_centred_on_bit_boundaries():
    points = extract.pwl([0, 1, 1, 0], 100e-12, 0.0, 0.7)
    assert points[1] == pytest.approx((100e-12 + UI - EDGE / 2, 0.0))
    assert points[2] == pytest.approx((100e-12 + UI + EDGE / 2, 0.7))
    assert points[4] == pytest.approx((100e-12 + 3 * UI + EDGE / 2, 0.0))


def test_pwl_quiet_bits_sit_at_mid_supply():
    points = extract.pwl([0.5, 0.5, 1], 0.0, 0.0, 0.7)
    assert points[0][1] == pytest.approx(0.35)
    assert points[-1][1] == pytest.approx(0.7)


def test_pulse_crosses_half_supply_at_its_delay():
    text = extract.pulse("Vck", "ck", 125e-12, 200e-12, 0.7)
    fields = text.split("pulse(")[1].split(")")[0].split()
    delay, rise, width = float(fields[2]), float(fields[3]), float(fields[5])
    assert delay + rise / 2 == pytest.approx(200e-12)
    assert delay + rise + width + rise / 2 == pytest.approx(200e-12 + 62.5e-12)


def test_steps_move_a_level_at_each_change():
    points = extract.steps([(200e-12, 0.7), (100e-12, 0.7), (300e-12, 0.0)], 0.0)
    want = [(0.0, 0.0), (100e-12 - EDGE / 2, 0.0), (100e-12 + EDGE / 2, 0.7),
            (300e-12 - EDGE / 2, 0.7), (300e-12 + EDGE / 2, 0.0)]
    assert np.array(points) == pytest.approx(np.array(want))


def test_steps_fail_when_changes_overlap():
    with pytest.raises(ExtractError):
        extract.steps([(100e-12, 0.7), (105e-12, 0.0)], 0.0)


# ============================================================================
# Sources without breakpoints
# ============================================================================

def behavioural_points(text):
    body = text.split("pwl(time,")[1].split(")")[0].replace("\n+", " ")
    values = [float(value) for value in body.replace(",", " ").split()]
    return np.array(values).reshape(-1, 2)


def mid_crossings(points, level, rising):
    times, values = points[:, 0], points[:, 1]
    found = []
    for index in range(len(times) - 1):
        low, high = values[index], values[index + 1]
        if (low < level < high) if rising else (high < level < low):
            found.append(times[index] + (level - low) / (high - low) * (times[index + 1] - times[index]))
    return np.array(found)


def test_clock_points_match_the_pulse_clock():
    points = np.array(extract.clock_points(125e-12, 200e-12, 0.0, 0.7, 1e-9))
    rising = mid_crossings(points, 0.35, True)
    falling = mid_crossings(points, 0.35, False)
    assert rising[:3] == pytest.approx(200e-12 + 125e-12 * np.arange(3), abs=1e-16)
    assert falling[:3] == pytest.approx(262.5e-12 + 125e-12 * np.arange(3), abs=1e-16)
    assert points[2, 0] - points[1, 0] == pytest.approx(EDGE)
    assert rising[-1] > 1e-9 - 125e-12


def test_clock_points_fail_when_the_edges_do_not_fit():
    with pytest.raises(ExtractError):
        extract.clock_points(25e-12, 200e-12, 0.0, 0.7, 1e-9)
    with pytest.raises(ExtractError):
        extract.clock_points(125e-12, 5e-12, 0.0, 0.7, 1e-9)


def test_behavioural_text_holds_the_last_level_past_the_end():
    points = extract.pwl([0, 1, 1, 0, 1], 200e-12, 0.0, 0.7)
    written = behavioural_points(extract.behavioural_text("Bx", "a", "0", points, 1e-9))
    assert written[:-1] == pytest.approx(np.array(points), abs=1e-17)
    assert written[-1, 0] > 1e-9
    assert written[-1, 1] == written[-2, 1] == pytest.approx(0.7)


@pytest.mark.parametrize("name, points", [
    ("Vx", [(0.0, 0.0), (1e-12, 0.7)]),
    ("Bx", []),
    ("Bx", [(0.0, 0.0), (2e-12, 0.7), (2e-12, 0.0)]),
    ("Bx", [(0.0, 0.0), (3e-12, 0.7), (2e-12, 0.0)]),
])
def test_behavioural_text_rejects_bad_sources(name, points):
    with pytest.raises(ExtractError):
        extract.behavioural_text(name, "a", "0", points, 1e-9)


def test_behavioural_source_follows_the_pwl_without_breakpoints(tmp_path):
    """The B source gives the V source's wave, stays flat after its last
    point, and leaves the time points to the step limit."""
    from fesduplex import ngspice
    points = extract.pwl([0, 1, 0, 0, 1], 100e-12, 0.0, 0.7)
    deck = ("sources\n" + extract.pwl_text("Vv", "v", "0", points)
            + extract.behavioural_text("Bb", "b", "0", points, 300e-12)
            + "Rv v 0 1k\nRb b 0 1k\n.tran 0.1p 600p 0 2p\n"
            ".control\nset wr_singlescale\nset wr_vecnames\noption numdgt=7\nrun\n"
            "wrdata sources.txt v(v) v(b)\nquit\n.endc\n.end\n")
    ngspice.run(deck, tmp_path, name="sources")
    wave = ngspice.read_wrdata(tmp_path / "sources.txt", ["v(v)", "v(b)"])
    time = wave["time"]
    assert wave["v(b)"] == pytest.approx(np.interp(time, *np.array(points).T), abs=1e-6)
    assert wave["v(b)"][time > 450e-12] == pytest.approx(0.7, abs=1e-6)

    # Alone in the deck, the V source's corners are the only breakpoints
    corners = np.array(points)[1:, 0]
    hit = [np.min(np.abs(time - corner)) < 1e-16 for corner in corners]
    assert all(hit)
    bare = ("bare\n" + extract.behavioural_text("Bb", "b", "0", points, 300e-12)
            + "Rb b 0 1k\n.tran 0.1p 600p 0 2p\n"
            ".control\nset wr_singlescale\nrun\nwrdata bare.txt v(b)\nquit\n.endc\n.end\n")
    ngspice.run(bare, tmp_path, name="bare")
    alone = np.loadtxt(tmp_path / "bare.txt", usecols=[0])
    assert len(alone) < len(time) - 2 * len(corners)


def test_code_nets_put_bit_zero_first():
    assert extract.code_nets(6, 4) == ["0", "vdd", "vdd", "0"]
    with pytest.raises(ExtractError):
        extract.code_nets(16, 4)


def test_signed_nets_end_with_the_sign():
    assert extract.signed_nets(-5, 3) == ["vdd", "0", "vdd", "vdd"]
    assert extract.signed_nets(5, 3) == ["vdd", "0", "vdd", "0"]
    with pytest.raises(ExtractError):
        extract.signed_nets(64, 6)


def test_tx_slot_follows_the_word_and_phase_grid():
    assert extract.tx_slot(0) == pytest.approx(extract.T0 + 4 * UI)
    assert extract.tx_slot(9) == pytest.approx(extract.T0 + 8 * UI + 4 * UI + UI)


def test_tx_words_need_whole_words():
    assert extract.tx_words(np.arange(16)).shape == (2, 8)
    with pytest.raises(ExtractError):
        extract.tx_words(np.zeros(12))


# ============================================================================
# Waveform readers
# ============================================================================

def test_crossings_find_each_edge_and_its_sense():
    time = np.linspace(0.0, 1e-9, 10001)
    wave = np.cos(2 * np.pi * 4e9 * time)
    rising = extract.crossings(time, wave, 0.0, rising=True)
    falling = extract.crossings(time, wave, 0.0, rising=False)
    assert rising == pytest.approx([187.5e-12, 437.5e-12, 687.5e-12, 937.5e-12], abs=0.2e-12)
    assert falling == pytest.approx([62.5e-12, 312.5e-12, 562.5e-12, 812.5e-12], abs=0.2e-12)
    assert extract.crossings(time, wave, 0.5, rising=True)[0] == pytest.approx(
        (1 - 1 / 6) * 250e-12, abs=0.2e-12)


# ============================================================================
# Pulses from waveforms
# ============================================================================

def known_pulse(grid):
    return 0.08 * np.exp(-((grid - 1.5 * UI) / (0.4 * UI)) ** 2)


def test_pulse_from_wave_takes_out_offset_and_drift():
    time = np.arange(0, 2e-9, 0.5e-12)
    launch = 0.8e-9
    drift = 0.3 + 2e6 * time
    wave = drift + np.where(time >= launch, known_pulse(time - launch), 0.0)
    found = extract.pulse_from_wave(time, wave, launch, 2 * UI, 8 * UI)
    grid = np.arange(found.size) * DT
    assert found.size == 256
    assert found == pytest.approx(known_pulse(grid), abs=2e-5)


def test_pulse_from_wave_keeps_the_sign():
    time = np.arange(0, 2e-9, 0.5e-12)
    wave = np.where(time >= 0.8e-9, -known_pulse(time - 0.8e-9), 0.0)
    found = extract.pulse_from_wave(time, wave, 0.8e-9, 2 * UI, 8 * UI)
    assert found.min() == pytest.approx(-0.08, abs=1e-4)


def test_pulse_from_wave_fails_outside_the_run_or_on_nan():
    time = np.arange(0, 1e-9, 1e-12)
    with pytest.raises(ExtractError):
        extract.pulse_from_wave(time, np.zeros_like(time), 0.9e-9, 2 * UI, 8 * UI)
    wave = np.zeros_like(time)
    wave[10] = np.nan
    with pytest.raises(ExtractError):
        extract.pulse_from_wave(time, wave, 0.5e-9, 2 * UI, 4 * UI)


# ============================================================================
# Pulses from AC responses
# ============================================================================

STEP = 62.5e6
FREQ = STEP * np.arange(1, 2049)


def test_ac_pulse_of_a_delay_is_the_delayed_bit():
    delay = 100e-12
    found = extract.ac_pulse(FREQ, np.exp(-2j * np.pi * FREQ * delay), 0.5, 16 * UI)
    time = np.arange(found.size) * DT
    assert np.interp(delay + UI / 2, time, found) == pytest.approx(0.5, abs=0.01)
    assert np.interp(delay, time, found) == pytest.approx(0.25, abs=0.01)
    assert np.interp(delay + UI, time, found) == pytest.approx(0.25, abs=0.01)
    assert abs(np.interp(delay - 20e-12, time, found)) < 0.01


def test_ac_pulse_of_a_low_pass_keeps_its_area():
    tau = 20e-12
    found = extract.ac_pulse(FREQ, 2 / (1 + 2j * np.pi * FREQ * tau), 1.0, 32 * UI)
    assert np.sum(found) * DT == pytest.approx(2 * UI, rel=0.01)
    assert found.max() == pytest.approx(2 * (1 - np.exp(-UI / tau)), rel=0.03)


def test_ac_pulse_needs_a_uniform_sweep():
    with pytest.raises(ExtractError):
        extract.ac_pulse(np.geomspace(1e7, 1e11, 200), np.ones(200), 1.0, 8 * UI)


def test_uniform_response_matches_the_analytic_response():
    def response(freq):
        return np.exp(-2j * np.pi * freq * 80e-12) / (1 + 1j * freq / 20e9)
    sweep = np.geomspace(1e7, 1.3e11, 170)
    grid, value = extract.uniform_response(sweep, response(sweep), STEP, 2048)
    assert grid[0] == pytest.approx(STEP)
    assert np.max(np.abs(value - response(grid))) < 2e-3


def test_bulk_delay_of_a_pure_delay():
    sweep = np.geomspace(1e7, 1e11, 200)
    assert extract.bulk_delay(sweep, np.exp(-2j * np.pi * sweep * 45e-12)) == pytest.approx(45e-12)


# ============================================================================
# Amplifier figures
# ============================================================================

def first_order(freq, gain, corner, delay=0.0):
    return gain / (1 + 1j * freq / corner) * np.exp(-2j * np.pi * freq * delay)


def test_amplifier_gain_and_bandwidth_of_a_first_order_stage():
    freq = np.linspace(62.5e6, 128e9, 2048)
    response = first_order(freq, 2.0, 15e9)
    assert extract.gain_db(response) == pytest.approx(6.02, abs=0.01)
    assert extract.bandwidth(freq, response) == pytest.approx(15e9, rel=0.01)


def test_amplifier_ripple_of_a_first_order_stage():
    freq = np.linspace(62.5e6, 128e9, 2048)
    tau = 1 / (2 * np.pi * 15e9)
    want = tau * (1 / (1 + (62.5e6 / 15e9) ** 2) - 1 / (1 + (8e9 / 15e9) ** 2))
    found = extract.ripple(freq, first_order(freq, 2.0, 15e9, delay=30e-12))
    assert found == pytest.approx(want, rel=0.02)


def test_bandwidth_fails_when_the_response_never_falls():
    freq = np.linspace(1e8, 1e10, 100)
    with pytest.raises(ExtractError):
        extract.bandwidth(freq, np.ones(100))


# ============================================================================
# Noise, clock delay and threshold search
# ============================================================================

def test_noise_rms_of_a_white_density():
    freq = np.linspace(1e6, 2e9, 400)
    found = extract.noise_rms(freq, np.full(400, 10e-9), 1e9)
    assert found == pytest.approx(10e-9 * np.sqrt(1e9 - 1e6), rel=0.01)


def test_noise_rms_fails_short_of_its_band_or_on_bad_values():
    freq = np.linspace(1e6, 1e9, 100)
    with pytest.raises(ExtractError):
        extract.noise_rms(freq, np.ones(100), 2e9)
    with pytest.raises(ExtractError):
        extract.noise_rms(freq, -np.ones(100), 1e9)


def test_folded_delay_after_the_launches():
    launches = np.arange(10) * 125e-12
    assert extract.folded_delay(launches[2:6] + 30e-12, launches, 125e-12) == pytest.approx(30e-12)


def test_folded_delay_across_the_period_boundary():
    launches = np.arange(10) * 125e-12
    edges = launches[3:7] + np.array([124e-12, 126e-12, 124e-12, 126e-12])
    found = extract.folded_delay(edges, launches, 125e-12)
    assert min(found, 125e-12 - found) == pytest.approx(0.0, abs=1e-15)


def test_folded_delay_fails_on_wandering_or_early_edges():
    launches = np.arange(10) * 125e-12
    with pytest.raises(ExtractError):
        extract.folded_delay(launches[2:6] + np.array([10e-12, 70e-12, 10e-12, 70e-12]),
                             launches, 125e-12)
    with pytest.raises(ExtractError):
        extract.folded_delay(np.array([-5e-12, 120e-12]), launches, 125e-12)


def test_unfold_adds_periods_where_the_delay_wraps():
    found = extract.unfold([100e-12, 10e-12, 40e-12], 100e-12, 125e-12, 30e-12)
    assert found == pytest.approx([100e-12, 135e-12, 165e-12])


def test_unfold_keeps_a_small_step_back():
    found = extract.unfold([100e-12, 95e-12], 100e-12, 125e-12, 30e-12)
    assert found == pytest.approx([100e-12, 95e-12])


def test_anchor_moves_by_whole_periods():
    found = extract.anchor([10e-12, 40e-12], 290e-12, 125e-12)
    assert found == pytest.approx([260e-12, 290e-12])
    with pytest.raises(ExtractError):
        extract.anchor([10e-12, 40e-12], 310e-12, 125e-12)


def test_bisect_step_keeps_the_side_that_holds_the_threshold():
    assert extract.bisect_step(-0.1, 0.1, True, 0.02) == (-0.1, 0.02)
    assert extract.bisect_step(-0.1, 0.1, False, 0.02) == (0.02, 0.1)
    with pytest.raises(ExtractError):
        extract.bisect_step(-0.1, 0.1, True, 0.2)


# ============================================================================
# Start state and environment
# ============================================================================

def test_end_state_keeps_steady_nets_of_the_named_blocks():
    columns = {"time": np.arange(4.0), "vbn": np.full(4, 0.3), "xfwd.fa": np.array([0.44, 0.45, 0.44, 0.45]),
               "xfwd.ck": np.array([0.0, 0.7, 0.0, 0.7]), "xamp.tail": np.full(4, 0.2),
               "xfwd.x#branch": np.ones(4)}
    state = extract.end_state(columns, ("xfwd", "vbn"), rename=lambda name: "xlane.xrx." + name)
    assert state == pytest.approx({"xlane.xrx.vbn": 0.3, "xlane.xrx.xfwd.fa": 0.445})


def test_end_state_fails_on_nan_or_nothing_kept():
    with pytest.raises(ExtractError):
        extract.end_state({"time": np.arange(2.0), "vbn": np.array([0.3, np.nan])}, ("vbn",))
    with pytest.raises(ExtractError):
        extract.end_state({"time": np.arange(2.0), "out": np.zeros(2)}, ("vbn",))


def test_nested_state_keeps_port_nets_at_the_top():
    state = {"iref": 0.3, "vbn": 0.29, "xfwd.vm": 0.35}
    assert extract.nested(state, "xlane.xrx.") == {"iref": 0.3, "xlane.xrx.vbn": 0.29,
                                                   "xlane.xrx.xfwd.vm": 0.35}
    assert extract.nested(state, "") == state


def test_state_lines_write_every_node():
    text = extract.state_lines({"b": 0.2, "a": 0.1}, ".nodeset")
    assert text == ".nodeset v(a)=0.100000 v(b)=0.200000\n"


def test_environment_fails_without_signoff(monkeypatch):
    for name in extract.ENVIRONMENT:
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(ExtractError):
        extract.environment()


def test_environment_fails_on_a_garbled_supply(monkeypatch, tmp_path):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        path = tmp_path / name
        path.write_text("* x\n")
        monkeypatch.setenv(name, str(path))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_VDD", "0.7V")
    with pytest.raises(ExtractError):
        extract.environment()


# ============================================================================
# Model bench helpers
# ============================================================================

def runner_json(state="mission", fail=0, **codes):
    return {"trained": state == "mission", "ours": {"state": state, "fail": fail, "codes": codes}}


def test_codes_of_our_end_are_read():
    found = bench.parse_codes(runner_json(rep=30, pk=9, dly=70, vos_even=-3, vos_odd=4, seg=0x7F))
    assert (found["seg"], found["rep"], found["pk"], found["dly"], found["vose"], found["voso"],
            found["ok"]) == (0x7F, 30, 9, 70, -3, 4, 1)


def test_failed_training_keeps_its_codes_and_resets_the_rest():
    found = bench.parse_codes(runner_json("failed", 0x42, rep=63, dly=20))
    assert (found["seg"], found["rep"], found["pk"], found["dly"], found["ok"], found["fail"]) == \
        (0xFF, 63, 8, 20, 0, 0x42)


def test_codes_that_are_missing_or_out_of_range_fail():
    with pytest.raises(bench.BenchError):
        bench.parse_codes(runner_json(rep=30, pk=9))
    with pytest.raises(bench.BenchError):
        bench.parse_codes(runner_json(rep=30, pk=9, dly=3, vos_even=0, vos_odd=0, seg=256))
    with pytest.raises(bench.BenchError):
        bench.parse_codes(runner_json(rep=70, pk=9, dly=3, vos_even=0, vos_odd=0, seg=255))
    with pytest.raises(bench.BenchError):
        bench.parse_codes(runner_json(rep=30, pk=9.5, dly=3, vos_even=0, vos_odd=0, seg=255))
    with pytest.raises(bench.BenchError):
        bench.parse_codes({"rep": 30})


def test_codes_file_that_is_not_json_fails(tmp_path):
    path = tmp_path / "codes.json"
    path.write_text("rep = 30\n")
    with pytest.raises(bench.BenchError):
        bench.train(tmp_path / "params.npz", tmp_path, path)
    path.write_text(json.dumps(runner_json(rep=30, pk=9, dly=3, vos_even=0, vos_odd=0, seg=255)))
    assert bench.train(tmp_path / "params.npz", tmp_path, path)["dly"] == 3


def test_noise_is_interpolated_in_the_code():
    assert bench.noise_at({0: 5e-3, 15: 8e-3}, 5) == pytest.approx(6e-3)
    assert bench.noise_at({0: 8e-3, 15: 5e-3}, 10) == pytest.approx(6e-3)


def test_transfer_curve_is_sorted_by_the_subtractor_level():
    sub = np.linspace(0.12, -0.12, 49)
    out = 0.25 * np.tanh(sub / 0.06)
    inputs, outputs = bench.transfer_curve(sub, out, 4)
    assert inputs[0] == pytest.approx(-0.12) and inputs[-1] == pytest.approx(0.12)
    assert np.interp(0.06, inputs, outputs) == pytest.approx(0.25 * np.tanh(1.0), abs=1e-3)


@pytest.mark.parametrize("sub, out, message", [
    (np.linspace(-0.12, 0.12, 49), np.full(48, 0.1), "missing or garbled"),
    (np.linspace(-0.12, 0.12, 49), np.where(np.arange(49) == 7, np.nan, 0.0), "missing or garbled"),
    (np.linspace(-0.05, 0.05, 49), np.linspace(-0.2, 0.2, 49), "short of"),
    (np.full(49, 0.01), np.linspace(-0.2, 0.2, 49), "does not move"),
    (np.linspace(-0.12, 0.12, 49), -np.linspace(-0.2, 0.2, 49), "not monotonic"),
])
def test_transfer_curve_fails_on_a_bad_sweep(sub, out, message):
    with pytest.raises(bench.BenchError, match=message):
        bench.transfer_curve(sub, out, 4)


def test_clock_codes_follow_the_width():
    assert bench.clock_codes(6) == [0, 16, 32, 48, 63]
    assert bench.clock_codes(7) == [0, 32, 64, 96, 127]


def test_pulse_plan_keeps_segments_apart():
    plan = bench.pulse_plan(far=True)
    assert [segment["name"] for segment in plan] == ["quiet", 0, 63, 32, "far"]
    for before, after in zip(plan, plan[1:]):
        assert after["change"] == pytest.approx(before["end"])
        assert after["launch"] - after["change"] == pytest.approx(bench.PRE * UI)


# ============================================================================
# Model eye on the lane decks' bits
# ============================================================================

def lane_decks(phase, first=20, count=40):
    lane = extract.load_script(ROOT / "benches" / "lane" / "lane.py", "lane_bench")
    decks = [dict(plan, eye_bits=(plan["quiet_bits"] + first, count))
             for plan in lane.plans(offset=lane.far_offset(phase))]
    return lane, decks


def test_load_script_needs_the_file(tmp_path):
    with pytest.raises(ExtractError, match="missing"):
        extract.load_script(tmp_path / "absent.py", "absent")


def late_clock_case(bits):
    """A synthetic lane whose clock is bits late, and the duplex deck's streams."""
    from fesduplex import model
    params = model.synthetic(clock_offset_s=bits * UI)
    codes = model.Codes(dly=model.eye_centre_dly(params, model.Codes()))
    lane, decks = lane_decks(0.25)
    return model, params, codes, lane, decks[1], lane.model_streams(decks[1])


def test_lane_model_eye_of_one_deck_is_the_model_eye_on_the_same_bits():
    model, params, codes, lane, deck, streams = late_clock_case(3)
    first, count = deck["eye_bits"]

    # A clock three bits late makes the model decide bit k + 3 at bit k's
    # instant, so the same bits are read three instants earlier
    lag = model.model_eye(params, codes, first_bit=first, count=count, **streams)["lag"]
    assert lag == -3
    alone = model.model_eye(params, codes, first_bit=first + lag, count=count, **streams)
    folded = bench.lane_model_eye(lane, model, params, codes, [deck, deck])
    assert alone["height"] > 0.05
    assert folded["height"] == pytest.approx(alone["height"], abs=1e-9)
    assert folded["width_ui"] == pytest.approx(alone["width_ui"], abs=1e-9)


def test_lane_model_eye_reaches_a_clock_many_bits_late():
    model, params, codes, lane, deck, streams = late_clock_case(7)
    first, count = deck["eye_bits"]

    # Seven bits late is past model_eye's search, which then reads the wrong
    # bits; the same table moved back by seven bits reads the right ones
    late = model.model_eye(params, codes, first_bit=first, count=count, **streams)
    moved = dataclasses.replace(params, cks_delay={code: delay - 7 * UI
                                                   for code, delay in params.cks_delay.items()})
    right = model.model_eye(moved, codes, first_bit=first, count=count, **streams)
    assert right["lag"] == 0 and right["height"] > 0.05
    assert late["height"] < 0
    folded = bench.lane_model_eye(lane, model, params, codes, [deck])
    assert folded["height"] == pytest.approx(right["height"], abs=1e-9)


def test_lane_model_eye_folds_to_the_smaller_deck_in_either_order():
    from fesduplex import model
    params = model.synthetic(isi=0.3)
    codes = model.Codes(dly=model.eye_centre_dly(params, model.Codes()))
    lane, decks = lane_decks(0.5)
    heights = [bench.lane_model_eye(lane, model, params, codes, [deck])["height"] for deck in decks]
    both = bench.lane_model_eye(lane, model, params, codes, decks)["height"]
    reverse = bench.lane_model_eye(lane, model, params, codes, decks[::-1])["height"]
    assert both == pytest.approx(reverse, abs=1e-12)
    assert both <= min(heights) + 1e-12


def test_lane_model_eye_fails_on_quiet_far_bits():
    from fesduplex import model
    params = model.synthetic()
    lane, decks = lane_decks(0.25, first=-40)
    with pytest.raises(model.ModelError):
        bench.lane_model_eye(lane, model, params, model.Codes(), decks[:1])
