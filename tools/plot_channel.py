#!/usr/bin/env python3
# ============================================================================
# plot_channel.py  Channel insertion loss plot
# ============================================================================

import argparse
import sys
import tempfile
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from fesduplex import channel, ngspice  # noqa: E402

LADDER = ROOT / "benches" / "models" / "channel.sp"
MARK_HZ = 8e9
TOP_HZ = 20e9


def victim(tag, pads):
    text = (f"Vs{tag} src{tag} 0 dc 0 ac 1\n"
            f"Rs{tag} src{tag} vn{tag} 50\n"
            f"Xch{tag} an{tag} vn{tag} bn{tag} af{tag} vf{tag} bf{tag} 0 channel_data\n")
    for node in ("an", "bn", "af", "bf", "vf"):
        text += f"R{node}{tag} {node}{tag} 0 50\n"
    if pads:
        for node in ("an", "vn", "bn", "af", "vf", "bf"):
            text += f"Xpad{node}{tag} {node}{tag} 0 pad_esd\n"
    return text


def simulate(folder):
    channel.read_ladder(LADDER)
    deck = (f"channel loss\n.include {LADDER}\n" + victim("", False) + victim("p", True) +
            ".ac lin 200 0.1g 20g\n"
            ".control\nset wr_singlescale\nset wr_vecnames\noption numdgt=7\nrun\n"
            "let trace = db(2*v(vf))\nlet padded = db(2*v(vfp))\n"
            "wrdata loss.txt trace padded\n.endc\n.end\n")
    ngspice.run(deck, folder)
    return ngspice.read_wrdata(Path(folder) / "loss.txt", ["trace", "padded"])


def plot(wave, out):
    freqs = np.linspace(0, TOP_HZ, 401)
    figure, axes = plt.subplots(figsize=(6.0, 3.6), dpi=100)

    for key, pads, label, colour in (("trace", False, "trace", "tab:blue"),
                                     ("padded", True, "with 120 fF pads", "tab:red")):
        reference = 20 * np.log10(np.abs(channel.s21(channel.LINE, freqs, pads=pads)))
        axes.plot(wave["time"] / 1e9, wave[key], color=colour, label=f"{label}, ladder")
        axes.plot(freqs / 1e9, reference, color=colour, linestyle="--", linewidth=0.9,
                  label=f"{label}, RLGC")
        at_mark = np.interp(MARK_HZ, wave["time"], wave[key])
        axes.plot(MARK_HZ / 1e9, at_mark, "o", color=colour, markersize=4)
        axes.annotate(f"{at_mark:.2f} dB", (MARK_HZ / 1e9, at_mark), xytext=(6, 4),
                      textcoords="offset points", fontsize=8, color=colour)

    axes.axvline(MARK_HZ / 1e9, color="grey", linewidth=0.8, linestyle=":")
    axes.set_xlim(0, TOP_HZ / 1e9)
    axes.set_xlabel("Frequency (GHz)")
    axes.set_ylabel("|S21| (dB)")
    axes.set_title("Victim wire, 3 mm, neighbours in 50 ohm", fontsize=10)
    axes.grid(True, linewidth=0.4)
    axes.legend(fontsize=7, loc="lower left")
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot |S21| of the channel ladder.")
    parser.add_argument("--out", required=True, help="PNG file to write")
    args = parser.parse_args(argv)
    out = Path(args.out)
    if not out.parent.is_dir():
        parser.error(f"no folder {out.parent}")
    try:
        with tempfile.TemporaryDirectory() as folder:
            wave = simulate(folder)
    except (channel.ChannelError, ngspice.SimulationError) as error:
        print(f"plot_channel: {error}", file=sys.stderr)
        return 1
    plot(wave, out)
    print(f"wrote {out} ({out.stat().st_size // 1024} kB)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
