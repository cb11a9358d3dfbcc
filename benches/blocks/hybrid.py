#!/usr/bin/env python3
# ============================================================================
# hybrid.py  Echo cancellation testbench for driver, replica and summer
# ============================================================================

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from fesduplex import corners, measure, ngspice  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
CELLS = ["tx_driver", "tx_replica", "rx_sub"]

UI = 62.5e-12
EDGE = 15e-12
# The runs start from uic, because the operating point fails at ss_cold, so
# the stimulus waits for the gates and the pad to settle.
T0 = 0.4e-9
EDGE_BITS = [0] * 4 + [1] * 8 + [0] * 8 + [1] * 8 + [0] * 8
PRBS_BITS = 80
SETTLE_BITS = 16
TRIM_CODES = (0, 32, 63)

# ----------------------------------------------------------------------------
# Limits
# ----------------------------------------------------------------------------
SKEW_PS = 1.0
TRIM_MOVE_PS = 0.5
EDGE_MAX_PS = 30.0
EDGE_MIN_SS_PS = 24.0
SETTLE_MAX_PS = UI * 1e12
DRIVER_OHM = (40.0, 60.0)
ECHO_PCT = 20.0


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

def cell_includes(cells=None):
    lines = []
    for cell in CELLS:
        path = Path((cells or {}).get(cell, ROOT / "spice" / f"{cell}.sp"))
        if not path.is_file():
            raise BenchError(f"missing cell netlist {path}")
        lines.append(f".include {path}")
    return "\n".join(lines)


def deck(corner, vdd, code, mode, bits, cells=None):
    rep_pins, rep_levels = code_levels("rep", code, 6)
    sources = [f"V{name} {name} 0 {level * vdd:.4f}" for name, level in rep_levels]
    quiet = 1 if mode == "gain" else 0
    stop = T0 + len(bits) * UI
    if mode == "gain":
        data = ["Vdout  sdout  0 0",
                "Vdoutb sdoutb 0 {vdd}",
                f"Vfar   far    0 PWL(0 {{vdd/2-0.1}} {T0 * 1e12:.1f}p {{vdd/2-0.1}} "
                f"{(T0 + EDGE) * 1e12:.1f}p {{vdd/2+0.1}})"]
    else:
        data = [f"Vdout  sdout  0 PWL({pwl(bits, vdd)})",
                f"Vdoutb sdoutb 0 PWL({pwl([1 - bit for bit in bits], vdd)})",
                "Vfar   far    0 {vdd/2}"]
    text = f"""hybrid {mode} {corner} rep={code}
{corners.header(corner)}
{cell_includes(cells)}

* supplies, one a block for the power split
Vdrv  vdrv  0 {{vdd}}
Vdrvs vdrvs 0 0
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
Xdrv dout hi hi hi hi hi hi hi hi quiet pad vdrv vdrvs tx_driver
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
wrdata waves.dat v(pad) v(rep) v(subp) v(subn) i(vdrv) i(vdrvs) i(vrepl) i(vsub)
.endc
.end
"""
    return text


NAMES = ["v(pad)", "v(rep)", "v(subp)", "v(subn)", "i(vdrv)", "i(vdrvs)", "i(vrepl)", "i(vsub)"]


def simulate(corner, vdd, code, mode, bits, folder, usage):
    run_folder = Path(folder) / f"{mode}_{code}"
    _, used = ngspice.run_timed(deck(corner, vdd, code, mode, bits), run_folder)
    usage.append(used["cpu_s"])
    waves = ngspice.read_wrdata(run_folder / "waves.dat", NAMES)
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


def edge_figures(waves, bits, vdd):
    """Pad edge shape and replica skew at VDD/2 on each isolated edge.

    The replica carries inverted data, so a rising pad edge meets a falling
    replica edge."""
    time, pad, rep = waves["time"], waves["v(pad)"], waves["v(rep)"]
    found = {True: [], False: []}
    for index in range(1, len(bits)):
        if bits[index] == bits[index - 1]:
            continue
        start = T0 + index * UI
        rising = bits[index] == 1
        window = (start - 0.2 * UI, start + 7.8 * UI)
        shape = measure.edge_timing(time, pad, *window, rising)
        pad_mid = crossing(time, pad, vdd / 2, rising, *window)
        rep_mid = crossing(time, rep, vdd / 2, not rising, *window)
        found[rising].append(dict(t20_80=shape["t20_80"], settle=shape["settle"], skew=rep_mid - pad_mid,
                                  pad_swing=abs(shape["swing"]),
                                  rep_swing=abs(settled(time, rep, window[1]) - settled(time, rep, window[0]))))
    if not found[True] or not found[False]:
        raise BenchError("the edge pattern gave no edge of one polarity")
    return {rising: {key: float(np.mean([edge[key] for edge in edges])) if key != "settle"
                     else float(np.max([edge[key] for edge in edges])) for key in edges[0]}
            for rising, edges in found.items()}


def driver_resistance(waves, bits, vdd):
    """Pull-up and pull-down resistance from the settled pad and the supply
    current at the end of the last high and the last low run."""
    time = waves["time"]
    ends = {}
    for index in range(1, len(bits) + 1):
        if index == len(bits) or bits[index] != bits[index - 1]:
            ends[bits[index - 1]] = T0 + index * UI - 0.1 * UI
    if set(ends) != {0, 1}:
        raise BenchError("the edge pattern holds no settled high and low run")
    pad_high = settled(time, waves["v(pad)"], ends[1])
    pad_low = settled(time, waves["v(pad)"], ends[0])
    current_up = -settled(time, waves["i(vdrv)"], ends[1])
    current_down = settled(time, waves["i(vdrvs)"], ends[0])
    if current_up <= 0 or current_down <= 0:
        raise BenchError(f"driver currents {current_up:.3e} A up and {current_down:.3e} A down "
                         "have the wrong sign")
    return (vdd - pad_high) / current_up, pad_low / current_down


def echo_figures(waves, bits):
    time = waves["time"]
    start = T0 + SETTLE_BITS * UI
    stop = T0 + len(bits) * UI
    mask = (time >= start) & (time <= stop)
    if mask.sum() < 100:
        raise BenchError("the PRBS window holds too few points")
    diff = waves["v(subp)"] - waves["v(subn)"]
    return {"pad_pkpk": measure.peak_to_peak(time, waves["v(pad)"], start, stop),
            "residual_pkpk": measure.peak_to_peak(time, diff, start, stop),
            "cm": float(0.5 * (waves["v(subp)"][mask] + waves["v(subn)"][mask]).mean())}


def power_figures(waves, vdd, start, stop):
    """Mean power of each block's supply over [start, stop]."""
    time = waves["time"]
    mask = (time >= start) & (time <= stop)
    return {key: -vdd * np.trapezoid(waves[name][mask], time[mask]) / (time[mask][-1] - time[mask][0])
            for key, name in (("driver", "i(vdrv)"), ("replica", "i(vrepl)"), ("summer", "i(vsub)"))}


def gain_figure(waves):
    time = waves["time"]
    pad = waves["v(pad)"]
    diff = waves["v(subp)"] - waves["v(subn)"]
    before, after = T0 - 20e-12, time[-1]
    step_pad = settled(time, pad, after) - settled(time, pad, before)
    if abs(step_pad) < 0.02:
        raise BenchError(f"far-end step reached the pad as {step_pad * 1e3:.1f} mV only")
    return (settled(time, diff, after) - settled(time, diff, before)) / step_pad


def trim_code(edges):
    """Code at which the replica swing equals the pad swing, from the
    codes run; the swing is linear in the code."""
    codes = sorted(edges)
    ratio = [np.mean([edges[code][rising]["rep_swing"] / edges[code][rising]["pad_swing"]
                      for rising in (True, False)]) for code in codes]
    slope, origin = np.polyfit(codes, ratio, 1)
    if slope <= 0:
        raise BenchError(f"the replica swing does not grow with the code (slope {slope:.3e})")
    return int(np.clip(round((1.0 - origin) / slope), 0, 63))


# ============================================================================
# Main
# ============================================================================

def main():
    parser = argparse.ArgumentParser(description="Hybrid bench: driver, replica and summer at one corner")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--rep", type=int, help="rep code of the echo run, skips the trim estimate")
    parser.add_argument("--folder", default=None, help="run folder")
    args = parser.parse_args()

    entry = corners.corner(args.corner)
    vdd = float(entry["vdd"])
    slow = entry["process"] == "ss"
    folder = Path(args.folder or f"/tmp/hybrid_{args.corner}")
    usage = []

    gain = gain_figure(simulate(args.corner, vdd, 32, "gain", [0] * 8, folder, usage))
    if gain <= 0:
        raise BenchError(f"subtractor gain came out as {gain:.3f}")

    # Edges and trim at three codes
    edges, resistance = {}, None
    for code in TRIM_CODES:
        waves = simulate(args.corner, vdd, code, "edge", EDGE_BITS, folder, usage)
        edges[code] = edge_figures(waves, EDGE_BITS, vdd)
        if code == 32:
            resistance = driver_resistance(waves, EDGE_BITS, vdd)

    # Echo over PRBS at the code where the swings meet
    if args.rep is None:
        code = trim_code(edges)
    elif 0 <= args.rep <= 63:
        code = args.rep
    else:
        raise BenchError(f"rep code {args.rep} is outside 0 to 63")
    bits = [int(bit) for bit in measure.prbs7(PRBS_BITS)]
    echo_waves = simulate(args.corner, vdd, code, "echo", bits, folder, usage)
    echo = echo_figures(echo_waves, bits)
    echo_pct = measure.echo_percent(echo["residual_pkpk"], gain, echo["pad_pkpk"])
    power = power_figures(echo_waves, vdd, T0 + SETTLE_BITS * UI, T0 + len(bits) * UI)

    # Report
    rows = [("corner", args.corner, None), ("rep_code", code, None)]
    failures = []

    def check(name, value, low=None, high=None):
        rows.append((name, value, (low, high)))
        if (low is not None and value < low) or (high is not None and value > high):
            failures.append(name)

    for trim in TRIM_CODES:
        check(f"skew_rise_ps_rep{trim}", edges[trim][True]["skew"] * 1e12, -SKEW_PS, SKEW_PS)
        check(f"skew_fall_ps_rep{trim}", edges[trim][False]["skew"] * 1e12, -SKEW_PS, SKEW_PS)
    for trim in TRIM_CODES:
        if trim != 32:
            move = max(abs(edges[trim][rising]["skew"] - edges[32][rising]["skew"]) for rising in (True, False))
            check(f"trim_move_ps_rep{trim}", move * 1e12, None, TRIM_MOVE_PS)
    for rising, name in ((True, "rise"), (False, "fall")):
        check(f"edge_{name}_20_80_ps", edges[32][rising]["t20_80"] * 1e12,
              EDGE_MIN_SS_PS if slow else None, EDGE_MAX_PS)
        check(f"settle_{name}_ps", edges[32][rising]["settle"] * 1e12, None, SETTLE_MAX_PS)
    check("driver_up_ohm", resistance[0], *DRIVER_OHM)
    check("driver_down_ohm", resistance[1], *DRIVER_OHM)
    check("pad_swing_mv", echo["pad_pkpk"] * 1e3)
    check("sub_gain", gain)
    check("sub_cm_v", echo["cm"])
    check("residual_mv", echo["residual_pkpk"] * 1e3)
    check("echo_pct", echo_pct, None, ECHO_PCT)
    check("power_driver_mw", power["driver"] * 1e3)
    check("power_replica_mw", power["replica"] * 1e3)
    check("power_summer_mw", power["summer"] * 1e3)
    check("cpu_s", sum(usage))

    for name, value, limits in rows:
        text = f"{value:.3f}" if isinstance(value, float) else str(value)
        bound = ""
        if limits and any(limit is not None for limit in limits):
            low, high = limits
            bound = (f"  [{'' if low is None else f'{low:g}'} .. {'' if high is None else f'{high:g}'}]"
                     + ("  FAIL" if name in failures else ""))
        print(f"{name:22s}= {text}{bound}")
    if failures:
        raise BenchError(f"{len(failures)} figures outside their limits: {', '.join(failures)}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError, ngspice.SimulationError, corners.CornerError) as error:
        print(f"hybrid: {error}", file=sys.stderr)
        sys.exit(1)
