#!/usr/bin/env python3
# ============================================================================
# plot_model.py  Statistical eye and bathtub plots of the model
# ============================================================================

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from fesduplex import model, stateye  # noqa: E402

FLOOR = -20.0             # lowest log10 error rate drawn


def landing_codes(params, phase_ui):
    """Codes where training should land, from the model's oracles."""
    pk = model.PK_CODES[len(model.PK_CODES) // 2]
    dly = model.eye_centre_dly(params, model.Codes(pk=pk), phase_ui)
    if dly is None:
        raise model.ModelError("no complete eye in the dly range, so no codes to plot at")
    echo_dly = model.echo_centre_dly(params, model.Codes(pk=pk), phase_ui)
    rep = model.least_echo_rep(params, model.Codes(pk=pk, dly=echo_dly if echo_dly is not None else dly),
                               phase_ui)
    pk = model.tallest_eye_pk(params, model.Codes(rep=rep, pk=pk, dly=dly), phase_ui)
    dly = model.eye_centre_dly(params, model.Codes(rep=rep, pk=pk), phase_ui) or dly
    return model.Codes(rep=rep, pk=pk, dly=dly)


def caption(params, codes, eye):
    return (f"{params.corner}, rep {codes.rep}, pk {codes.pk}, dly {codes.dly}: "
            f"{eye['height_v'] * 1e3:.1f} mV, {eye['width_ui']:.2f} UI at 1e-15 (model)")


def plot_eye(params, codes, eye, out):
    figure, axes = plt.subplots(figsize=(6.0, 3.6), dpi=100)
    phase = eye["phase_ui"]
    contour = np.where(eye["contour_v"] > 0, eye["contour_v"] * 1e3, np.nan)
    threshold = eye["assumptions"]["threshold_error_v"] * 1e3
    axes.fill_between(phase, -contour, contour, color="tab:blue", alpha=0.25, label="open at 1e-15")
    axes.plot(phase, contour, color="tab:blue", linewidth=1.0)
    axes.plot(phase, -contour, color="tab:blue", linewidth=1.0)
    axes.axhspan(-threshold, threshold, color="grey", alpha=0.3, label="threshold error")
    axes.axvline(0.0, color="tab:red", linewidth=0.8, linestyle=":", label="sampling instant")
    axes.set_xlim(phase[0], phase[-1])
    axes.set_xlabel("Phase against the sampling instant (UI)")
    axes.set_ylabel("Slicer input (mV)")
    axes.set_title(caption(params, codes, eye), fontsize=9)
    axes.grid(True, linewidth=0.4)
    axes.legend(fontsize=7, loc="lower right")
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def plot_bathtub(params, codes, eye, out):
    figure, axes = plt.subplots(figsize=(6.0, 3.6), dpi=100)
    rate = np.maximum(eye["log10_ber"], FLOOR)
    axes.plot(eye["phase_ui"], rate, color="tab:blue", linewidth=1.0)
    axes.axhline(np.log10(eye["assumptions"]["ber"]), color="tab:red", linewidth=0.8,
                 linestyle=":", label="1e-15")
    axes.axvline(0.0, color="grey", linewidth=0.8, linestyle=":", label="sampling instant")
    axes.set_ylim(FLOOR, 0.5)
    axes.set_xlim(eye["phase_ui"][0], eye["phase_ui"][-1])
    axes.set_xlabel("Phase against the sampling instant (UI)")
    axes.set_ylabel("log10 error rate")
    axes.set_title(caption(params, codes, eye), fontsize=9)
    axes.grid(True, linewidth=0.4)
    axes.legend(fontsize=7, loc="lower right")
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot the model's statistical eye and bathtub.")
    parser.add_argument("params", help="Parameters file (.npz)")
    parser.add_argument("--out", default=str(ROOT / "doc" / "plots"), help="folder for the PNGs")
    parser.add_argument("--rep", type=int, help="replica code (default: the oracles' landing)")
    parser.add_argument("--pk", type=int, help="peaking code")
    parser.add_argument("--dly", type=int, help="clock delay code")
    parser.add_argument("--phase", type=float, default=0.0, help="our data against the far end's (UI)")
    args = parser.parse_args(argv)
    out = Path(args.out)
    if not out.is_dir():
        parser.error(f"no folder {out}")

    try:
        params = model.Parameters.load(args.params)
        codes = landing_codes(params, args.phase)
        given = {name: getattr(args, name) for name in ("rep", "pk", "dly") if getattr(args, name) is not None}
        if given:
            codes = model.Codes(**{**{"rep": codes.rep, "pk": codes.pk, "dly": codes.dly}, **given})
        eye = model.stat_eye(params, codes, args.phase)
    except (model.ModelError, stateye.StatEyeError) as error:
        print(f"plot_model: {error}", file=sys.stderr)
        return 1

    for name, draw in (("stat_eye", plot_eye), ("bathtub", plot_bathtub)):
        path = out / f"{name}_{params.corner}.png"
        draw(params, codes, eye, path)
        print(f"wrote {path} ({path.stat().st_size // 1024} kB)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
