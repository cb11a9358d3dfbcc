# ============================================================================
# test_plots.py  Readers and output of the datasheet plots
# ============================================================================

import importlib.util
import json
import subprocess
import sys
from pathlib import Path

import pytest

from fesduplex import model

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "training_trace.json"
PNG_MAGIC = b"\x89PNG\r\n\x1a\n"
PNG_LIMIT = 80 * 1024


def tool(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "tools" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


plot_training = tool("plot_training")
plot_model = tool("plot_model")
train_spec = importlib.util.spec_from_file_location("train", ROOT / "tb" / "train.py")
train = importlib.util.module_from_spec(train_spec)
train_spec.loader.exec_module(train)


def small_png(path):
    data = path.read_bytes()
    return data.startswith(PNG_MAGIC) and len(data) < PNG_LIMIT


# ============================================================================
# Training trace
# ============================================================================

def case_trace():
    return json.loads(CASE.read_text())


def write_trace(folder, trace):
    path = folder / "trace.json"
    path.write_text(json.dumps(trace))
    return path


def test_trace_fields_as_written():
    assert train.TRACE_FIELDS == plot_training.FIELDS


def test_trace_case_columns():
    trace, columns = plot_training.read_trace(CASE)
    assert trace["corner"] == "hand"
    assert columns["ours"]["pk"] == [8, 8, 8, 8, 8, 8, 0, 5, 6, 6]
    assert columns["far"]["vos_even"][1] == -4
    assert columns["ours"]["word"][-1] == columns["far"]["word"][-1] == 168


def test_trace_case_plots(tmp_path):
    out = tmp_path / "training_trace.png"
    assert plot_training.main([str(CASE), "--out", str(out)]) == 0
    assert small_png(out)


def test_trace_missing_file(tmp_path, capsys):
    assert plot_training.main([str(tmp_path / "none.json"), "--out", str(tmp_path / "x.png")]) == 1
    assert "no trace file" in capsys.readouterr().err
    assert not (tmp_path / "x.png").exists()


def test_trace_garbled(tmp_path):
    path = tmp_path / "trace.json"
    path.write_text(CASE.read_text()[:300])
    with pytest.raises(plot_training.TraceError, match="not JSON"):
        plot_training.read_trace(path)


def test_trace_sample_lacks_code(tmp_path):
    trace = case_trace()
    del trace["ends"]["far"][3]["pk"]
    with pytest.raises(plot_training.TraceError, match="sample 3 of the far end lacks pk"):
        plot_training.read_trace(write_trace(tmp_path, trace))


@pytest.mark.parametrize("key", ["corner", "params", "ends"])
def test_trace_lacks_key(tmp_path, key):
    trace = case_trace()
    del trace[key]
    with pytest.raises(plot_training.TraceError, match=f"lacks {key}"):
        plot_training.read_trace(write_trace(tmp_path, trace))


def test_trace_lacks_end(tmp_path):
    trace = case_trace()
    del trace["ends"]["ours"]
    with pytest.raises(plot_training.TraceError, match="no samples of the ours end"):
        plot_training.read_trace(write_trace(tmp_path, trace))


def test_trace_code_not_whole(tmp_path):
    trace = case_trace()
    trace["ends"]["ours"][2]["dly"] = "44"
    with pytest.raises(plot_training.TraceError, match="dly of sample 2"):
        plot_training.read_trace(write_trace(tmp_path, trace))


def test_trace_words_out_of_order(tmp_path):
    trace = case_trace()
    samples = trace["ends"]["far"]
    samples[4], samples[5] = samples[5], samples[4]
    with pytest.raises(plot_training.TraceError, match="does not rise"):
        plot_training.read_trace(write_trace(tmp_path, trace))


def test_trace_command_exit(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "tools" / "plot_training.py"),
                           str(tmp_path / "none.json"), "--out", str(tmp_path / "x.png")],
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "no trace file" in done.stderr


# ============================================================================
# Statistical eye and bathtub
# ============================================================================

@pytest.fixture(scope="module")
def synthetic_file(tmp_path_factory):
    path = tmp_path_factory.mktemp("params") / "params.npz"
    model.synthetic(corner="plot").save(path)
    return path


def test_model_synthetic_plots(synthetic_file, tmp_path):
    assert plot_model.main([str(synthetic_file), "--out", str(tmp_path)]) == 0
    for name in ("stat_eye_plot.png", "bathtub_plot.png"):
        assert small_png(tmp_path / name)


def test_model_missing_file(tmp_path, capsys):
    assert plot_model.main([str(tmp_path / "none.npz"), "--out", str(tmp_path)]) == 1
    assert "no Parameters file" in capsys.readouterr().err
    assert not list(tmp_path.glob("*.png"))


@pytest.mark.parametrize("cut", [0, 4096])
def test_model_garbled_file(synthetic_file, tmp_path, capsys, cut):
    path = tmp_path / "garbled.npz"
    path.write_bytes(synthetic_file.read_bytes()[:cut] + b"not a Parameters file")
    assert plot_model.main([str(path), "--out", str(tmp_path)]) == 1
    assert "not a readable Parameters file" in capsys.readouterr().err
    assert not list(tmp_path.glob("*.png"))
