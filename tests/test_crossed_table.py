# ============================================================================
# test_crossed_table.py  Collector of the crossed-corner logs
# ============================================================================

import csv
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SPEC = importlib.util.spec_from_file_location("crossed_table", ROOT / "tools" / "crossed_table.py")
collector = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(collector)


def read_table(path):
    lines = Path(path).read_text().splitlines()
    return lines[0], {(row["bench"], row["figure"]): row for row in csv.DictReader(lines[1:])}


@pytest.fixture
def known(tmp_path):
    out = tmp_path / "crossed.csv"
    status = collector.main([str(CASES / "crossed"), "--corners", "xs_cold_hv", "--out", str(out)])
    first, rows = read_table(out)
    return status, first, rows


# ============================================================================
# Known logs
# ============================================================================

def test_first_line_names_generator_and_commit(known):
    _, first, _ = known
    assert first.startswith("# written by tools/crossed_table.py")
    assert "abc1234" in first


def test_figures_and_verdicts(known):
    _, _, rows = known
    assert float(rows[("tx_serialiser", "retime_margin_ps")]["value"]) == 8.5
    assert rows[("tx_serialiser", "retime_margin_ps")]["verdict"] == "miss"
    assert rows[("tx_serialiser", "mux_setup_ps")]["verdict"] == "pass"
    assert float(rows[("tx_serialiser", "edge_dout_ps_fall")]["value"]) == 21.25
    assert rows[("rl", "rl_db")]["verdict"] == "pass"
    assert rows[("rl", "rl_db_stretch")]["verdict"] == "miss"
    assert float(rows[("rl", "run_cpu_s")]["value"]) == pytest.approx(16.1)
    assert rows[("rl", "run_cpu_s")]["note"] == "signoff sim signoff/studies.toml rl --corner xs_cold_hv"


def test_skew_range_judged_on_both_ends(known):
    _, _, rows = known
    assert float(rows[("tx_serialiser", "skew_dout_rise_ps_min")]["value"]) == -0.7
    assert rows[("tx_serialiser", "skew_dout_rise_ps_min")]["verdict"] == "miss"
    assert rows[("tx_serialiser", "skew_dout_rise_ps_max")]["verdict"] == "pass"
    assert rows[("tx_serialiser", "skew_dout_fall_ps_min")]["verdict"] == "pass"
    assert rows[("tx_serialiser", "skew_dout_fall_ps_max")]["verdict"] == "miss"


def test_signs_and_slow_edge_bound(known):
    _, _, rows = known
    assert rows[("hybrid", "skew_fall_ps_rep0")]["verdict"] == "miss"
    assert rows[("hybrid", "skew_rise_ps_rep0")]["verdict"] == "pass"
    # 23 ps is too fast at the ss process only
    assert rows[("hybrid", "edge_rise_20_80_ps")]["low"] == "24.0"
    assert rows[("hybrid", "edge_rise_20_80_ps")]["verdict"] == "miss"
    assert rows[("hybrid", "driver_down_ohm")]["verdict"] == "miss"
    assert rows[("hybrid", "driver_up_ohm")]["verdict"] == "pass"
    assert rows[("slicer_offset", "vos_range_mv_low")]["verdict"] == "miss"
    assert rows[("slicer_offset", "vos_range_mv_high")]["verdict"] == "pass"
    assert rows[("slicer_offset", "vos_step_min_mv")]["verdict"] == "miss"


def test_deserialiser_and_clock_lines(known):
    _, _, rows = known
    assert rows[("rx_deser", "errors")]["verdict"] == "miss"
    assert float(rows[("rx_deser", "large_errors")]["value"]) == 2
    assert rows[("rx_deser", "margin_ps")]["verdict"] == "pass"
    assert float(rows[("rx_deser", "small_slicer_delay_ps_max")]["value"]) == 47.4
    assert float(rows[("rx_deser", "small_d_after_ck2_ps_high")]["value"]) == 35.0
    assert float(rows[("rx_clock", "pad_to_cks_ps[1]")]["value"]) == 134.65
    assert rows[("rx_clock", "monotonic")]["verdict"] == "miss"
    assert rows[("rx_clock", "step_max_ps")]["verdict"] == "miss"
    assert rows[("rx_clock", "ck8_duty_error_ps")]["verdict"] == "pass"


def test_unprinted_figure_is_a_miss(known):
    _, _, rows = known
    missing = rows[("hybrid", "settle_fall_ps")]
    assert missing["verdict"] == "miss"
    assert missing["note"] == "not printed"
    assert rows[("hybrid", "settle_rise_ps")]["verdict"] == "pass"


def test_crash_is_a_miss_and_fails(known):
    status, _, rows = known
    assert status == 1
    assert rows[("rx_amp_ac", "log")]["verdict"] == "miss"
    assert "Timestep too small" in rows[("rx_amp_ac", "log")]["note"]


# ============================================================================
# Missing and garbled input
# ============================================================================

def test_missing_logs_are_misses_and_fail(tmp_path):
    out = tmp_path / "crossed.csv"
    status = collector.main([str(CASES / "crossed_garbled"), "--corners", "xs_cold_hv", "--out", str(out)])
    assert status == 1
    _, rows = read_table(out)
    assert rows[("hybrid", "log")]["note"] == "no log"
    assert rows[("rx_amp_ac", "amp_bw_ghz")]["note"] == "not printed"
    assert ("rl", "run_cpu_s") not in rows


def test_missing_folder_fails(tmp_path):
    status = collector.main([str(tmp_path / "none"), "--corners", "xs_cold_hv",
                             "--out", str(tmp_path / "crossed.csv")])
    assert status == 2
    assert not (tmp_path / "crossed.csv").exists()


def test_unknown_corner_fails(tmp_path):
    assert collector.main([str(CASES / "crossed"), "--corners", "nokit_corner",
                           "--out", str(tmp_path / "crossed.csv")]) == 2


def test_common_mode_at_nominal_code(tmp_path):
    path = tmp_path / "rx_amp_ac.log"
    path.write_text("pk  gain    bw   rip    cm    mW |\n"
                    " 3  8.79  25.2  0.48 0.555 0.641 |\n"
                    " 4  8.78  26.7  0.42 0.550 0.690 |\n"
                    "nominal_code = 3\n")
    assert collector.common_mode(path) == 0.555


def test_common_mode_garbled_or_missing_fails(tmp_path):
    with pytest.raises(collector.TableError):
        collector.common_mode(CASES / "crossed_garbled" / "xs_cold_hv" / "rx_amp_ac.log")
    with pytest.raises(collector.TableError):
        collector.common_mode(tmp_path / "none.log")
    assert collector.main(["--common-mode", str(tmp_path / "none.log")]) == 2
