#!/usr/bin/env python3
# ============================================================================
# drift.py  Sampling margin with codes trained at another corner
# ============================================================================

import argparse
import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from fesduplex import extract, model  # noqa: E402

# Timing budget at the slicer. The dly scan may leave PHASE_ERROR_PS, and
# the budgeted eye width exceeds the row by a margin that drift may take half
# of on each side. allowance_ps() is the sum, 5.125 ps at 62.5 ps a UI.
PHASE_ERROR_PS  = 2.0
WIDTH_BUDGET_UI = 0.6
WIDTH_ROW_UI    = 0.5
STAT_EYE_ROW_MV = 35.0


class DriftError(Exception):
    pass


def allowance_ps(ui):
    return PHASE_ERROR_PS + (WIDTH_BUDGET_UI - WIDTH_ROW_UI) / 2 * ui * 1e12


# ============================================================================
# Inputs
# ============================================================================

def model_bench():
    return extract.load_script(ROOT / "benches" / "model" / "model.py", "model_bench")


def read_params(path):
    try:
        return model.Parameters.load(path)
    except model.ModelError as error:
        raise DriftError(str(error)) from error


def read_codes(path, bench):
    """Our end's trained codes from a training runner's JSON."""
    path = Path(path)
    if not path.is_file():
        raise DriftError(f"no codes file at {path}")
    try:
        data = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise DriftError(f"{path} is not JSON: {error}") from error
    try:
        found = bench.parse_codes(data)
    except bench.BenchError as error:
        raise DriftError(f"{path}: {error}") from error

    # A failed run leaves reset values in place of trained codes
    if not found["ok"]:
        raise DriftError(f"{path}: training ended in failure {found['fail']}, so it holds no "
                         f"trained codes")
    return model.Codes(seg=found["seg"], rep=found["rep"], pk=found["pk"], dly=found["dly"],
                       vos_even=found["vose"], vos_odd=found["voso"])


# ============================================================================
# Figures
# ============================================================================

def timing(params, codes, phase_ui):
    """Sampling instant against the statistical eye, and both eyes' heights."""
    eye = model.stat_eye(params, codes, phase_ui)
    far = model.far_eye(params, codes, phase_ui)
    ui_ps = params.ui * 1e12
    early = -eye["left_ui"] * ui_ps
    late = eye["right_ui"] * ui_ps
    return {"shift_ps":          (early - late) / 2,
            "margin_early_ps":   early,
            "margin_late_ps":    late,
            "stat_eye_mv":       eye["height_v"] * 1e3,
            "stat_eye_width_ui": eye["width_ui"],
            "far_eye_model_mv":  far["height_v"] * 1e3}


def compare(params, codes, own, phase_ui):
    """Figures with the codes trained elsewhere, then with the corner's own."""
    moved = timing(params, codes, phase_ui)
    home = timing(params, own, phase_ui)
    allowed = allowance_ps(params.ui)
    over = abs(moved["shift_ps"]) > allowed or min(moved["margin_early_ps"],
                                                   moved["margin_late_ps"]) <= 0
    rows = [("phase_ui", phase_ui),
            ("code_dly", codes.dly),
            ("own_code_dly", own.dly),
            ("drift_ps", moved["shift_ps"] - home["shift_ps"])]
    rows += list(moved.items())
    rows += [("allowance_ps", allowed),
             ("over_margin", int(over)),
             ("stat_eye_row_met", int(moved["stat_eye_mv"] >= STAT_EYE_ROW_MV))]
    rows += [(f"own_{name}", value) for name, value in home.items()]
    return rows


# ============================================================================
# Main
# ============================================================================

def main(argv=None):
    parser = argparse.ArgumentParser(description="Sampling margin with codes trained at another corner")
    parser.add_argument("--params", required=True, help="Parameters file (.npz) of the corner run at")
    parser.add_argument("--codes", required=True, help="codes JSON of the corner trained at")
    parser.add_argument("--own-codes", required=True, help="codes JSON trained at the corner run at")
    parser.add_argument("--phase-ui", type=float,
                        help="phase of our data against the far end's; default the model bench's")
    args = parser.parse_args(argv)

    bench = model_bench()
    params = read_params(args.params)
    codes = read_codes(args.codes, bench)
    own = read_codes(args.own_codes, bench)
    try:
        phase = args.phase_ui
        if phase is None:
            phase, _, _ = bench.worst_phase(model, params)
        elif not 0.0 <= phase < 1.0:
            raise DriftError(f"--phase-ui must lie in 0 to 1, got {phase}")
        rows = compare(params, codes, own, phase)
    except model.ModelError as error:
        raise DriftError(f"the model rejected the input: {error}") from error

    print(f"corner_run = {params.corner}")
    print(f"codes = {args.codes}")
    print(f"own_codes = {args.own_codes}")
    for name, value in rows:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (DriftError, extract.ExtractError) as error:
        print(f"drift: {error}", file=sys.stderr)
        sys.exit(1)
