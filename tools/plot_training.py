#!/usr/bin/env python3
# ============================================================================
# plot_training.py  Training trace plot of both lane ends
# ============================================================================

import argparse
import io
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from PIL import Image  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

ENDS   = ("ours", "far")
FIELDS = ("word", "step", "rep", "dly", "pk", "vos_even", "vos_odd")
STEP_LABELS = {0: "idle", 10: "done", 11: "mission", 15: "failed"}
PANELS = (("step", ("step",)), ("rep", ("rep",)), ("dly", ("dly",)), ("pk", ("pk",)),
          ("vos", ("vos_even", "vos_odd")))
COLOURS = {"step": "tab:blue", "rep": "tab:blue", "dly": "tab:blue", "pk": "tab:blue",
           "vos_even": "tab:blue", "vos_odd": "tab:green"}
STYLES  = {"ours": "-", "far": "--"}
PALETTE = 64


class TraceError(Exception):
    pass


# ============================================================================
# Reading
# ============================================================================

def read_trace(path):
    path = Path(path)
    if not path.is_file():
        raise TraceError(f"no trace file at {path}")
    try:
        trace = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise TraceError(f"{path} is not JSON: {error}") from error
    if not isinstance(trace, dict):
        raise TraceError(f"{path} holds no trace object")

    for key, kinds in (("corner", str), ("params", str), ("seed", int),
                       ("phase_ui", (int, float)), ("ends", dict)):
        if key not in trace:
            raise TraceError(f"{path} lacks {key}")
        if not isinstance(trace[key], kinds) or isinstance(trace[key], bool):
            raise TraceError(f"{path}: {key} is {trace[key]!r}, of the wrong kind")
    if not isinstance(trace.get("far_params"), (str, type(None))):
        raise TraceError(f"{path}: far_params is {trace['far_params']!r}, not a path")
    ends = trace["ends"]

    columns = {}
    for end in ENDS:
        samples = ends.get(end)
        if not isinstance(samples, list) or not samples:
            raise TraceError(f"{path}: no samples of the {end} end")
        columns[end] = {name: [] for name in FIELDS}
        for index, sample in enumerate(samples):
            if not isinstance(sample, dict):
                raise TraceError(f"{path}: sample {index} of the {end} end is not an object")
            missing = [name for name in FIELDS if name not in sample]
            if missing:
                raise TraceError(f"{path}: sample {index} of the {end} end lacks "
                                 f"{', '.join(missing)}")
            for name in FIELDS:
                value = sample[name]
                if not isinstance(value, int) or isinstance(value, bool):
                    raise TraceError(f"{path}: {name} of sample {index} of the {end} end "
                                     f"is {value!r}, not a whole number")
                columns[end][name].append(value)
        words = columns[end]["word"]
        if any(later <= earlier for earlier, later in zip(words, words[1:])):
            raise TraceError(f"{path}: word index of the {end} end does not rise")
    return trace, columns


# ============================================================================
# Plot
# ============================================================================

def shown_path(name):
    path = Path(name)
    try:
        return str(path.resolve().relative_to(ROOT))
    except ValueError:
        return str(path)


def caption(trace):
    far = trace.get("far_params")
    source = shown_path(trace["params"]) + (f" (far end {shown_path(far)})" if far else "")
    return (f"{trace['corner']}, {source}, seed {trace['seed']}, phase {trace['phase_ui']:+.3f} UI\n"
            f"Codes of the RTL in Icarus, trained on the lane model. Ours solid, far end dashed.")


def plot(trace, columns, out):
    figure, axes = plt.subplots(len(PANELS), 1, sharex=True, figsize=(6.0, 5.6), dpi=100)
    for axis, (label, names) in zip(axes, PANELS):
        for end in ENDS:
            for name in names:
                tag = f"{end} {name.replace('vos_', '')}" if len(names) > 1 else end
                axis.plot(columns[end]["word"], columns[end][name], drawstyle="steps-post",
                          color=COLOURS[name] if end == "ours" or len(names) > 1 else "tab:orange",
                          linestyle=STYLES[end], linewidth=0.9, label=tag)
        axis.set_ylabel(label, fontsize=8)
        axis.tick_params(labelsize=7)
        axis.grid(True, linewidth=0.4)

    # Step names
    steps = sorted({step for end in ENDS for step in columns[end]["step"]})
    axes[0].set_yticks(steps)
    axes[0].set_yticklabels([STEP_LABELS.get(step, str(step)) for step in steps], fontsize=6)
    axes[0].legend(fontsize=6, loc="upper left", ncol=2)

    axes[-1].set_xlabel("Word after the start", fontsize=8)
    axes[-1].set_xlim(0, max(columns[end]["word"][-1] for end in ENDS))
    figure.suptitle(caption(trace), fontsize=7)
    figure.tight_layout(h_pad=0.3, rect=(0, 0.03, 1, 1))
    figure.legend(*axes[-1].get_legend_handles_labels(), fontsize=6, ncol=4,
                  loc="lower center", frameon=False)

    # A long training draws many code steps, and the antialiased RGBA image
    # of one nears 80 kB. A palette image of a few colours is a quarter of it.
    image = io.BytesIO()
    figure.savefig(image, format="png")
    plt.close(figure)
    image.seek(0)
    Image.open(image).convert("RGB").quantize(PALETTE).save(out, format="png", optimize=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot the training trace of both lane ends.")
    parser.add_argument("trace", help="trace JSON from tb/train.py --trace")
    parser.add_argument("--out", default=str(ROOT / "doc" / "plots" / "training_trace.png"),
                        help="PNG to write")
    args = parser.parse_args(argv)
    out = Path(args.out)
    if not out.parent.is_dir():
        parser.error(f"no folder {out.parent}")

    try:
        trace, columns = read_trace(args.trace)
    except TraceError as error:
        print(f"plot_training: {error}", file=sys.stderr)
        return 1
    plot(trace, columns, out)
    print(f"wrote {out} ({out.stat().st_size // 1024} kB)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
