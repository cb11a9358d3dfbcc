#!/usr/bin/env python3
# ============================================================================
# hybrid.py  Echo cancellation testbench for driver, replica and summer
# ============================================================================

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from fesduplex import corners, ngspice  # noqa: E402
from fesduplex.measure import prbs7  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
CELLS = ["tx_driver", "tx_replica", "rx_sub"]

UI = 62.5e-12
EDGE = 15e-12
# The runs start from uic, because the operating point fails at ss_cold, so
# the stimulus waits 1 ns for the parked gates and the pad to settle.
T0 = 1e-9
PREAMBLE = [0] * 8 + [1] * 8 + [0] * 8 + [1] * 8
PRBS_BITS = 80
SETTLE_BITS = 32


class BenchError(Exception):
    pass


# ============================================================================
# Stimulus
# ============================================================================

def pwl(bits, high):
    points = [(0.0, high * bits[0])]
    for index in range(1, len(bits)):
        if bits[index] != bits[index - 1]:
            start = T0 + index * UI
            points.append((start, high * bits[index - 1]))
            points.append((start + EDGE, high * bits[index]))
    end = T0 + len(bits) * UI
    points.append((end, high * bits[-1]))
    return " ".join(f"{time * 1e12:.3f}p {value:.4f}" for time, value in points)


def code_levels(prefix, code, width):
    return " ".join(f"{prefix}{bit}" for bit in range(width)), \
        [(f"{prefix}{bit}", (code >> bit) & 1) for bit in range(width)]


# ============================================================================
# Deck
# ============================================================================

def cell_includes():
    lines = []
    for cell in CELLS:
        path = ROOT / "spice" / f"{cell}.sp"
        if not path.is_file():
            raise BenchError(f"missing cell netlist {path}")
        lines.append(f".include {path}")
    return "\n".join(lines)


def deck(corner, vdd, code, mode, bits):
    rep_pins, rep_levels = code_levels("rep", code, 6)
    sources = [f"V{name} {name} 0 {level * vdd:.4f}" for name, level in rep_levels]
    quiet = 1 if mode == "gain" else 0
    stop = T0 + len(bits) * UI
    if mode == "echo":
        data = [f"Vdout  sdout  0 PWL({pwl(bits, vdd)})",
                f"Vdoutb sdoutb 0 PWL({pwl([1 - bit for bit in bits], vdd)})",
                "Vfar   far    0 {vdd/2}"]
    else:
        data = ["Vdout  sdout  0 0",
                "Vdoutb sdoutb 0 {vdd}",
                f"Vfar   far    0 PWL(0 {{vdd/2-0.1}} {T0 * 1e12:.1f}p {{vdd/2-0.1}} "
                f"{(T0 + EDGE) * 1e12:.1f}p {{vdd/2+0.1}})"]
    text = f"""hybrid {mode} {corner} rep={code}
{corners.header(corner)}
{cell_includes()}

* supplies, one a block for the power split
Vdrv  vdrv  0 {{vdd}}
Vrepl vrepl 0 {{vdd}}
Vsub  vsub  0 {{vdd}}
Vamp  vamp  0 {{vdd}}
Vhi   hi    0 {{vdd}}
Vq    quiet 0 {quiet * vdd:.4f}
{chr(10).join(sources)}

* data, 15 ps edges through 50 ohm
{chr(10).join(data)}
Rdout  sdout  dout  50
Rdoutb sdoutb doutb 50

* blocks
Xdrv dout hi hi hi hi hi hi hi hi quiet pad vdrv 0 tx_driver
Xrep doutb {rep_pins} quiet rep vrepl 0 tx_replica
Xsub pad rep subp subn vsub 0 rx_sub

* Pad and ESD, then the line and far end as 50 ohm to V_M. The lane bench
* carries the real channel, so the far-pad reflection is not seen here.
Cpad  pad  padc 120f
Rpads padc 0    2
Rline pad  far  50

* stand-in for the rx_amp input pair, two nfin=12 gates a side and 2 fF
Nlp1 vamp subp tail 0 nmos_lvt l=21n nfin=12
Nlp2 vamp subp tail 0 nmos_lvt l=21n nfin=12
Nln1 vamp subn tail 0 nmos_lvt l=21n nfin=12
Nln2 vamp subn tail 0 nmos_lvt l=21n nfin=12
Itail tail 0 300u
Clp subp 0 2f
Cln subn 0 2f

.tran 0.5p {stop * 1e12:.1f}p 0 0.5p uic
.control
set wr_singlescale
set wr_vecnames
run
wrdata waves.dat v(pad) v(rep) v(subp) v(subn) v(dout) v(doutb) i(vdrv) i(vrepl) i(vsub)
.endc
.end
"""
    return text


def simulate(corner, vdd, code, mode, bits, folder):
    names = ["v(pad)", "v(rep)", "v(subp)", "v(subn)", "v(dout)", "v(doutb)",
             "i(vdrv)", "i(vrepl)", "i(vsub)"]
    run_folder = Path(folder) / f"{mode}_{code}"
    ngspice.run(deck(corner, vdd, code, mode, bits), run_folder)
    waves = ngspice.read_wrdata(run_folder / "waves.dat", names)
    if waves["time"][-1] < T0 + (len(bits) - 1) * UI:
        raise BenchError(f"{mode} run at rep={code} stopped at {waves['time'][-1]:.3e} s")
    return waves


# ============================================================================
# Measurements
# ============================================================================

def crossing(time, value, level, rising, start, stop):
    mask = (time >= start) & (time <= stop)
    t, v = time[mask], value[mask]
    above = v >= level
    hits = np.where(above[1:] != above[:-1])[0]
    hits = [index for index in hits if above[index + 1] == rising]
    if not hits:
        raise BenchError(f"no {'rising' if rising else 'falling'} crossing of {level:.3f} V "
                         f"between {start:.3e} and {stop:.3e} s")
    index = hits[0]
    return t[index] + (level - v[index]) * (t[index + 1] - t[index]) / (v[index + 1] - v[index])


def settled(time, value, at):
    return float(np.interp(at, time, value))


def edge_figures(waves, bits):
    """Edge times and replica skew on the preamble's isolated edges."""
    time, pad, rep = waves["time"], waves["v(pad)"], waves["v(rep)"]
    edges, skews = [], []
    for index in range(1, len(PREAMBLE)):
        if bits[index] == bits[index - 1]:
            continue
        start = T0 + index * UI
        before, after = start - 0.2 * UI, start + 7.5 * UI
        rising = bits[index] == 1
        pad_a, pad_b = settled(time, pad, before), settled(time, pad, after)
        rep_a, rep_b = settled(time, rep, before), settled(time, rep, after)
        window = (start, start + 5 * UI)
        lo, hi = min(pad_a, pad_b), max(pad_a, pad_b)
        t20 = crossing(time, pad, lo + 0.2 * (hi - lo), rising, *window)
        t80 = crossing(time, pad, lo + 0.8 * (hi - lo), rising, *window)
        edges.append(abs(t80 - t20))
        pad_mid = crossing(time, pad, 0.5 * (pad_a + pad_b), rising, *window)
        rep_mid = crossing(time, rep, 0.5 * (rep_a + rep_b), not rising, *window)
        skews.append(rep_mid - pad_mid)
    if len(edges) < 2:
        raise BenchError("the preamble gave fewer than two isolated edges")
    return edges, skews


def echo_figures(waves, bits):
    time = waves["time"]
    start = T0 + (len(PREAMBLE) + SETTLE_BITS) * UI
    stop = T0 + len(bits) * UI
    mask = (time >= start) & (time <= stop)
    if mask.sum() < 100:
        raise BenchError("the PRBS window holds too few points")
    pad = waves["v(pad)"][mask]
    diff = (waves["v(subp)"] - waves["v(subn)"])[mask]
    residual = diff - diff.mean()
    own_swing = pad - pad.mean()
    slope = float(np.dot(residual, own_swing) / np.dot(own_swing, own_swing))
    return {"pad_pkpk": float(pad.max() - pad.min()),
            "residual_pkpk": float(diff.max() - diff.min()),
            "slope": slope,
            "cm": float(0.5 * (waves["v(subp)"][mask] + waves["v(subn)"][mask]).mean())}


def power_figures(waves, bits, vdd):
    time = waves["time"]
    start = T0 + len(PREAMBLE) * UI
    stop = T0 + len(bits) * UI
    mask = (time >= start) & (time <= stop)
    out = {}
    for key, name in (("driver", "i(vdrv)"), ("replica", "i(vrepl)"), ("summer", "i(vsub)")):
        current = -np.trapezoid(waves[name][mask], time[mask]) / (time[mask][-1] - time[mask][0])
        out[key] = current * vdd
    return out


def gain_figure(waves):
    time = waves["time"]
    pad = waves["v(pad)"]
    diff = waves["v(subp)"] - waves["v(subn)"]
    before, after = T0 - 20e-12, time[-1]
    step_pad = settled(time, pad, after) - settled(time, pad, before)
    if abs(step_pad) < 0.02:
        raise BenchError(f"far-end step reached the pad as {step_pad * 1e3:.1f} mV only")
    return (settled(time, diff, after) - settled(time, diff, before)) / step_pad


# ============================================================================
# Trim search
# ============================================================================

def trim(corner, vdd, bits, gain, folder):
    """Newton steps on rep from the residual's regression on the pad.

    A code step moves the replica swing by about half of 1/128, because the
    replica drives a load equal to its own output resistance."""
    step = 0.5 / 128
    seen = {}
    code = 32
    for _ in range(2):
        waves = simulate(corner, vdd, code, "echo", bits, folder)
        seen[code] = (echo_figures(waves, bits), waves)
        slope = seen[code][0]["slope"]
        target = int(np.clip(code + round(slope / (gain * step)), 0, 63))
        if target in seen:
            break
        code = target
    best = min(seen, key=lambda key: seen[key][0]["residual_pkpk"])
    return best, seen


# ============================================================================
# Main
# ============================================================================

def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--rep", type=int, help="fixed rep code, skips the trim search")
    parser.add_argument("--folder", default=None, help="run folder")
    args = parser.parse_args()

    entry = corners.corner(args.corner)
    vdd = float(entry["vdd"])
    folder = Path(args.folder or f"/tmp/hybrid_{args.corner}")
    bits = PREAMBLE + [int(bit) for bit in prbs7(PRBS_BITS)]

    gain = gain_figure(simulate(args.corner, vdd, 32, "gain", [0] * 24, folder))
    if gain <= 0:
        raise BenchError(f"subtractor gain came out as {gain:.3f}")

    if args.rep is None:
        code, seen = trim(args.corner, vdd, bits, gain, folder)
        for key in sorted(seen):
            print(f"  rep {key:2d}  residual {seen[key][0]['residual_pkpk'] * 1e3:6.2f} mV pk-pk")
        echo, echo_waves = seen[code]
    else:
        if not 0 <= args.rep <= 63:
            raise BenchError(f"rep code {args.rep} is outside 0 to 63")
        code = args.rep
        echo_waves = simulate(args.corner, vdd, code, "echo", bits, folder)
        echo = echo_figures(echo_waves, bits)

    edges, skews = edge_figures(echo_waves, bits)
    power = power_figures(echo_waves, bits, vdd)
    echo_pct = 100 * echo["residual_pkpk"] / (gain * echo["pad_pkpk"])

    print(f"corner            = {args.corner}")
    print(f"rep_code          = {code}")
    print(f"pad_swing_mv      = {echo['pad_pkpk'] * 1e3:.1f}")
    print(f"sub_gain          = {gain:.4f}")
    print(f"sub_cm_v          = {echo['cm']:.4f}")
    print(f"residual_mv       = {echo['residual_pkpk'] * 1e3:.2f}")
    print(f"echo_pct          = {echo_pct:.2f}")
    print(f"edge_rise_ps      = {np.mean(edges[0::2]) * 1e12:.1f}")
    print(f"edge_fall_ps      = {np.mean(edges[1::2]) * 1e12:.1f}")
    print(f"skew_rise_ps      = {np.mean(skews[0::2]) * 1e12:.2f}")
    print(f"skew_fall_ps      = {np.mean(skews[1::2]) * 1e12:.2f}")
    print(f"power_driver_mw   = {power['driver'] * 1e3:.3f}")
    print(f"power_replica_mw  = {power['replica'] * 1e3:.3f}")
    print(f"power_summer_mw   = {power['summer'] * 1e3:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ngspice.SimulationError, corners.CornerError) as error:
        print(f"hybrid: {error}", file=sys.stderr)
        sys.exit(1)
