# ============================================================================
# test_drift.py  Sampling drift with codes trained at another corner
# ============================================================================

import functools
import subprocess
import sys
from pathlib import Path

import pytest

from fesduplex import extract, model

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "benches" / "studies" / "drift.py"
drift = extract.load_script(SCRIPT, "drift")

# The synthetic lane's clock moves 1.5 ps a dly code and sits at the far
# eye's centre at dly 48 with no clock offset
STEP_PS = 1.5
PHASE = 0.5


def codes(dly):
    return model.Codes(rep=32, pk=7, dly=dly)


@pytest.fixture(scope="module")
def lane():
    return model.synthetic()


@pytest.fixture(scope="module")
def params_file(tmp_path_factory, lane):
    path = tmp_path_factory.mktemp("drift") / "params.npz"
    lane.save(path)
    return path


@functools.lru_cache(maxsize=None)
def compared(trained, own):
    return dict(drift.compare(model.synthetic(), codes(trained), codes(own), PHASE))


def rows_of(text):
    return dict(line.split(" = ", 1) for line in text.splitlines())


# ============================================================================
# Known answers
# ============================================================================

def test_allowance_is_phase_error_and_half_the_width_excess():
    assert drift.allowance_ps(62.5e-12) == pytest.approx(2.0 + 0.05 * 62.5)


def test_centred_codes_sit_at_the_eye_centre(lane):
    found = drift.timing(lane, codes(48), PHASE)
    assert abs(found["shift_ps"]) < 1.0
    assert found["margin_early_ps"] == pytest.approx(found["margin_late_ps"], abs=2.0)
    assert found["margin_early_ps"] + found["margin_late_ps"] == pytest.approx(
        found["stat_eye_width_ui"] * 62.5, abs=0.1)


def test_late_clock_reads_as_late_shift():
    late = model.synthetic(clock_offset_s=10e-12)
    found = drift.timing(late, codes(48), PHASE)
    assert 9.0 < found["shift_ps"] < 11.0
    assert found["margin_early_ps"] - found["margin_late_ps"] == pytest.approx(
        2 * found["shift_ps"])


@pytest.mark.parametrize("trained, own, expected", [(56, 48, 8 * STEP_PS), (48, 56, -8 * STEP_PS),
                                                    (46, 48, -2 * STEP_PS)])
def test_drift_is_the_clock_move_at_the_run_corner(trained, own, expected):
    rows = compared(trained, own)
    assert rows["drift_ps"] == pytest.approx(expected, abs=0.05)
    assert rows["code_dly"] == trained and rows["own_code_dly"] == own


def test_verdict_against_the_allowance():
    far_off = compared(56, 48)
    near = compared(46, 48)
    assert far_off["over_margin"] == 1
    assert near["over_margin"] == 0
    assert far_off["margin_late_ps"] < far_off["own_margin_late_ps"] - 10
    assert far_off["margin_early_ps"] > far_off["own_margin_early_ps"] + 10


# ============================================================================
# Command line
# ============================================================================

def run(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], cwd=ROOT,
                          capture_output=True, text=True)


def test_command_prints_the_drift(params_file):
    done = run("--params", params_file, "--codes", CASES / "drift_codes_late.json",
               "--own-codes", CASES / "drift_codes_centre.json")
    assert done.returncode == 0, done.stderr
    rows = rows_of(done.stdout)
    assert float(rows["drift_ps"]) == pytest.approx(8 * STEP_PS, abs=0.05)
    assert rows["over_margin"] == "1"
    assert rows["corner_run"] == "synthetic"


@pytest.mark.parametrize("name, message", [("drift_codes_garbled.json", "not JSON"),
                                           ("drift_codes_range.json", "outside"),
                                           ("drift_codes_failed.json", "failure 6"),
                                           ("missing.json", "no codes file")])
def test_bad_codes_fail(params_file, name, message):
    done = run("--params", params_file, "--codes", CASES / name,
               "--own-codes", CASES / "drift_codes_centre.json")
    assert done.returncode != 0
    assert message in done.stderr


def test_missing_or_garbled_params_fail(tmp_path):
    garbled = tmp_path / "params.npz"
    garbled.write_text("not an archive\n")
    for path, message in ((tmp_path / "none.npz", "no Parameters file"), (garbled, "not a readable")):
        done = run("--params", path, "--codes", CASES / "drift_codes_late.json",
                   "--own-codes", CASES / "drift_codes_centre.json")
        assert done.returncode != 0
        assert message in done.stderr


def test_phase_outside_one_ui_fails(params_file):
    done = run("--params", params_file, "--codes", CASES / "drift_codes_late.json",
               "--own-codes", CASES / "drift_codes_centre.json", "--phase-ui", "1.5")
    assert done.returncode != 0
    assert "--phase-ui" in done.stderr
