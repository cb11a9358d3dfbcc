# ============================================================================
# test_phase_sweep.py  Worst phase of our data against the far end's
# ============================================================================

import json
from pathlib import Path

import pytest

from fesduplex import extract, model

ROOT = Path(__file__).resolve().parent.parent
bench = extract.load_script(ROOT / "benches" / "model" / "model.py", "model_bench")


def table(ours, far):
    return [{"phase_ui": index / len(ours), "ours_mv": first, "far_mv": second}
            for index, (first, second) in enumerate(zip(ours, far))]


@pytest.mark.parametrize("ours, far, expected", [
    ((200, 150, 180, 210), (190, 170, 120, 160),
     {"sweep_eye_mv": 180, "sweep_far_eye_mv": 120, "sweep_eye_worst_mv": 150,
      "sweep_eye_worst_phase_ui": 0.25, "sweep_far_eye_worst_mv": 120,
      "sweep_far_eye_worst_phase_ui": 0.5}),
    ((190, 170, 120, 160), (200, 150, 180, 210),
     {"sweep_eye_mv": 120, "sweep_far_eye_mv": 180, "sweep_eye_worst_mv": 120,
      "sweep_eye_worst_phase_ui": 0.5, "sweep_far_eye_worst_mv": 150,
      "sweep_far_eye_worst_phase_ui": 0.25}),
])
def test_worst_of_each_direction_in_both_orders(tmp_path, ours, far, expected):
    path = tmp_path / "phase_sweep.json"
    rows = dict(bench.phase_figures(table(ours, far), model.Codes(), path))
    assert rows == pytest.approx(expected)
    record = json.loads(path.read_text())
    assert [row["far_mv"] for row in record["phases"]] == list(far)


def test_no_far_eye_gives_no_rows(tmp_path):
    path = tmp_path / "phase_sweep.json"
    assert bench.phase_figures([], model.Codes(), path) == []
    assert json.loads(path.read_text())["phases"] == []


def test_sweep_covers_one_ui_in_sixteenths():
    lane = model.synthetic()
    phase, codes, rows = bench.worst_phase(model, lane)
    assert [row["phase_ui"] for row in rows] == pytest.approx([k / 16 for k in range(16)])
    smaller = [min(row["ours_mv"], row["far_mv"]) for row in rows]
    assert phase == pytest.approx(rows[smaller.index(min(smaller))]["phase_ui"])
    at_phase = next(row for row in rows if row["phase_ui"] == phase)
    assert at_phase["ours_mv"] == pytest.approx(1e3 * model.worst_eye_v(lane, codes, phase))
    assert at_phase["far_mv"] == pytest.approx(1e3 * model.far_eye(lane, codes, phase)["height_v"])
