# ============================================================================
# test_train_drift.py  Bad input to the drift option of train.py
# ============================================================================

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from fesduplex import model

ROOT = Path(__file__).resolve().parent.parent
TRAIN = ROOT / "tb" / "train.py"


def train(*arguments, cwd):
    return subprocess.run([sys.executable, str(TRAIN), *map(str, arguments)], capture_output=True,
                          text=True, cwd=cwd, timeout=600)


@pytest.fixture
def params(tmp_path):
    path = tmp_path / "params.npz"
    model.synthetic().save(path)
    return path


def test_missing_drift_file_fails(tmp_path, params):
    ran = train("--params", params, "--drift", tmp_path / "absent.npz", "--out", tmp_path / "codes.json",
                cwd=tmp_path)
    assert ran.returncode == 2
    assert "no Parameters file" in ran.stderr
    assert not (tmp_path / "codes.json").exists()


def test_garbled_drift_file_fails(tmp_path, params):
    garbled = tmp_path / "garbled.npz"
    garbled.write_text("corner = ss_hot\n")
    ran = train("--params", params, "--drift", garbled, "--out", tmp_path / "codes.json", cwd=tmp_path)
    assert ran.returncode == 1
    assert "not a readable Parameters file" in ran.stderr
    assert not (tmp_path / "codes.json").exists()


def test_recentre_that_does_not_return_fails(tmp_path, params):
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not installed"
    dead = tmp_path / "dead.npz"
    model.synthetic(far_dead=True).save(dead)
    ran = train("--params", params, "--drift", dead, "--out", tmp_path / "codes.json", cwd=tmp_path)
    assert ran.returncode == 1
    assert "did not end in mission mode" in ran.stderr
    assert "step 12 range" in ran.stderr
