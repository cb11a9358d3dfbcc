#!/usr/bin/env python3
# ============================================================================
# plot_corners.py  Statistical eye and bathtub at every corner
# ============================================================================

import argparse
import json
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from fesduplex import model, stateye  # noqa: E402

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
CODE_KEYS = ("seg", "rep", "pk", "dly", "vos_even", "vos_odd")
FLOOR = -20.0             # lowest log10 error rate drawn
AGREEMENT = 1e-3          # relative, against the bench's printed stat_eye_mv
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (.*)$")
COLOURS = ("tab:blue", "tab:red", "tab:green", "tab:purple", "tab:orange", "tab:brown")


class CornerError(Exception):
    """A corner folder that cannot be plotted."""


# ============================================================================
# Corner folders
# ============================================================================

def read_log(path):
    figures = {}
    if not path.is_file():
        return figures
    for line, text in enumerate(path.read_text().splitlines(), start=1):
        found = FIGURE.match(text.strip())
        if found:
            try:
                figures[found.group(1)] = float(found.group(2))
            except ValueError:
                raise CornerError(f"{path}, line {line}: {found.group(1)} is not a number") from None
    return figures


def read_codes(path):
    if not path.is_file():
        raise CornerError(f"no codes file at {path}")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise CornerError(f"{path} is not JSON: {error}") from error
    ours = data.get("ours") if isinstance(data, dict) else None
    if not isinstance(ours, dict) or not isinstance(ours.get("codes"), dict):
        raise CornerError(f"{path} has no codes of our end (ours.codes)")
    missing = [key for key in CODE_KEYS if key not in ours["codes"]]
    if missing:
        raise CornerError(f"{path} lacks the codes {', '.join(missing)}")
    values = {key: ours["codes"][key] for key in CODE_KEYS}
    if not all(isinstance(value, int) and not isinstance(value, bool) for value in values.values()):
        raise CornerError(f"{path}: the codes are not all integers")
    try:
        codes = model.Codes(**values)
    except model.ModelError as error:
        raise CornerError(f"{path}: {error}") from error
    return codes, data.get("phase_ui"), ours.get("state", "unknown")


def phase_of(corner, from_codes, figures):
    """phase_ui from codes.json, else from the bench's log; both must agree."""
    from_log = figures.get("phase_ui")
    if from_codes is None and from_log is None:
        raise CornerError(f"{corner}: no phase_ui in codes.json or command.log")
    if from_codes is not None and not isinstance(from_codes, (int, float)):
        raise CornerError(f"{corner}: phase_ui in codes.json is {from_codes!r}")
    if from_codes is not None and from_log is not None and abs(from_codes - from_log) > 1e-6:
        raise CornerError(f"{corner}: phase_ui is {from_codes} in codes.json and {from_log} in command.log")
    return float(from_codes if from_codes is not None else from_log)


def load_corner(folder, corner):
    where = Path(folder) / corner
    path = where / "params.npz"
    if not path.is_file():
        raise CornerError(f"no Parameters file at {path}")
    try:
        params = model.Parameters.load(path)
    except model.ModelError as error:
        raise CornerError(f"{path}: {error}") from error
    figures = read_log(where / "command.log")
    codes, phase, state = read_codes(where / "codes.json")
    return {"corner": corner, "params": params, "codes": codes, "state": state,
            "phase_ui": phase_of(corner, phase, figures), "bench_mv": figures.get("stat_eye_mv")}


def evaluate(entry):
    """Eye and bathtub at the trained codes, checked against the bench's figure."""
    params, codes, phase = entry["params"], entry["codes"], entry["phase_ui"]
    try:
        eye = model.stat_eye(params, codes, phase)
        height_mv = eye["height_v"] * 1e3
        bench = entry["bench_mv"]
        if bench is not None and abs(height_mv - bench) > AGREEMENT * abs(bench):
            raise CornerError(f"{entry['corner']}: eye of {height_mv:.3f} mV here against the bench's "
                              f"{bench:.3f} mV, so the codes or phase are not the bench's")
        tub = model.bathtub(params, codes, phase)
    except (model.ModelError, stateye.StatEyeError) as error:
        raise CornerError(f"{entry['corner']}: {error}") from error
    return dict(entry, eye=eye, bathtub=tub)


# ============================================================================
# Plots
# ============================================================================

def caption(entry):
    codes, eye = entry["codes"], entry["eye"]
    text = (f"{entry['corner']}: rep {codes.rep}, pk {codes.pk}, dly {codes.dly}, "
            f"{eye['height_v'] * 1e3:.1f} mV, {eye['width_ui']:.2f} UI")
    return text if entry["state"] == "mission" else f"{text} ({entry['state']})"


def plot_eyes(entries, out):
    columns = 2 if len(entries) > 1 else 1
    rows = -(-len(entries) // columns)
    figure, grid = plt.subplots(rows, columns, figsize=(4.0 * columns, 2.6 * rows), dpi=90,
                                sharex=True, sharey=True, squeeze=False)
    for axes, entry in zip(grid.flat, entries):
        eye = entry["eye"]
        phase = eye["phase_ui"]
        contour = np.where(eye["contour_v"] > 0, eye["contour_v"] * 1e3, np.nan)
        threshold = eye["assumptions"]["threshold_error_v"] * 1e3
        axes.fill_between(phase, -contour, contour, color="tab:blue", alpha=0.25)
        axes.plot(phase, contour, color="tab:blue", linewidth=0.9)
        axes.plot(phase, -contour, color="tab:blue", linewidth=0.9)
        axes.axhspan(-threshold, threshold, color="grey", alpha=0.3)
        axes.axvline(0.0, color="tab:red", linewidth=0.8, linestyle=":")
        axes.set_title(caption(entry), fontsize=8)
        axes.grid(True, linewidth=0.4)
        axes.tick_params(labelsize=7)
    for axes in grid.flat[len(entries):]:
        axes.set_visible(False)
    for axes in grid[-1]:
        axes.set_xlabel("Phase against the sampling instant (UI)", fontsize=8)
    for axes in grid[:, 0]:
        axes.set_ylabel("Slicer input (mV)", fontsize=8)
    figure.suptitle("Statistical eye at 1e-15 by corner, open area shaded, threshold error grey (model)",
                    fontsize=9)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def plot_bathtubs(entries, out):
    figure, axes = plt.subplots(figsize=(6.0, 3.6), dpi=90)
    for colour, entry in zip(COLOURS, entries):
        tub = entry["bathtub"]
        axes.plot(tub["phase_ui"], np.maximum(tub["log10_ber"], FLOOR), color=colour, linewidth=1.0,
                  label=f"{entry['corner']} ({tub['width_ui']:.2f} UI)")
    ber = entries[0]["eye"]["assumptions"]["ber"]
    axes.axhline(np.log10(ber), color="black", linewidth=0.8, linestyle=":", label=f"{ber:.0e}")
    axes.axvline(0.0, color="grey", linewidth=0.8, linestyle=":")
    axes.set_ylim(FLOOR, 0.5)
    axes.set_xlabel("Phase against the sampling instant (UI)")
    axes.set_ylabel("log10 error rate")
    axes.set_title("Bathtub by corner at the trained codes (model)", fontsize=9)
    axes.grid(True, linewidth=0.4)
    axes.legend(fontsize=7, loc="lower right")
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot the model's statistical eye and bathtub at "
                                                 "every corner of a run.")
    parser.add_argument("run", help="bench folder holding <corner>/params.npz and <corner>/codes.json")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS), help="corner folders to plot")
    parser.add_argument("--out", default=str(ROOT / "doc" / "plots"), help="folder for the PNGs")
    parser.add_argument("--suffix", default="", help="added to the PNG names, such as _w2")
    args = parser.parse_args(argv)
    out = Path(args.out)
    if not out.is_dir():
        parser.error(f"no folder {out}")
    if len(args.corners) > len(COLOURS):
        parser.error(f"at most {len(COLOURS)} corners")

    try:
        if not Path(args.run).is_dir():
            raise CornerError(f"no run folder {args.run}")
        entries = [load_corner(args.run, corner) for corner in args.corners]
        entries = [evaluate(entry) for entry in entries]
    except CornerError as error:
        print(f"plot_corners: {error}", file=sys.stderr)
        return 1

    for entry in entries:
        print(f"{entry['corner']}: stat_eye {entry['eye']['height_v'] * 1e3:.3f} mV, "
              f"{entry['eye']['width_ui']:.3f} UI at phase_ui {entry['phase_ui']}")
    for name, draw in (("stat_eye_corners", plot_eyes), ("bathtub_corners", plot_bathtubs)):
        path = out / f"{name}{args.suffix}.png"
        draw(entries, path)
        print(f"wrote {path} ({path.stat().st_size // 1024} kB)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
