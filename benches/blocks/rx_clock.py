#!/usr/bin/env python3
# ============================================================================
# rx_clock.py  Forwarded clock receiver and delay line bench
# ============================================================================

import argparse
import sys
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from fesduplex import corners, ngspice  # noqa: E402

PERIOD = 125e-12
HALF = PERIOD / 2
T0 = 200e-12
IREF = 20e-6
SETTLE_STOP = 10e-9
SETTLE_WINDOW = 2e-9
CODE_STOP = 1.6e-9
CODE_WINDOW = 0.75e-9
KEY_CODES = (0, 16, 32, 48, 63)

WAVES = ["v(ckp)", "v(ckn)", "v(ck8)", "v(ck8b)", "v(cks)", "v(cksb)",
         "i(vddf)", "i(vddd)"]
STATE = ["xfwd.vm", "xfwd.xvm", "xfwd.fa", "xfwd.xfa", "xfwd.fb", "xfwd.xfb",
         "iref", "vbn", "xbias.dec"]


class BenchError(Exception):
    pass


# ============================================================================
# Deck
# ============================================================================

def deck(corner, code, stop, wave, state=None):
    levels = "\n".join(f"Vdly{bit}  dly{bit}  0  {{{'vdd' if code >> bit & 1 else 0}}}"
                       for bit in range(6))
    initial = ""
    if state:
        initial = ".ic " + " ".join(f"v({node})={value:.6f}" for node, value in state.items())
    probes = " ".join(WAVES + [f"v({node})" for node in STATE])
    return f"""rx_clock {corner} dly {code}
{corners.header(corner)}
.include {ROOT}/spice/rx_bias.sp
.include {ROOT}/spice/rx_fwdclk.sp
.include {ROOT}/spice/rx_clkdly.sp

* supplies, one a block
Vddf     vddf   0      {{vdd}}
Vddd     vddd   0      {{vdd}}
Vddb     vddb   0      {{vdd}}

* bias as in the lane, rx_bias on a 20 uA reference
Iref     vddb   iref   {IREF}
Xbias    iref   vbn    vddb   0      rx_bias

* forwarded clock, 50 ohm sources with 15 ps edges
Vckp     srcp   0      pulse(0 {{vdd}} {T0} 15p 15p 47.5p 125p)
Vckn     srcn   0      pulse({{vdd}} 0 {T0} 15p 15p 47.5p 125p)
Rsrcp    srcp   linep  50
Rsrcn    srcn   linen  50

* Channel stand-in, not the interposer line. The series resistor and pad
* capacitance give about 260 mV per wire and 27 ps edges at the pads.
Rchp     linep  ckp    5
Rchn     linen  ckn    5
Cpadp    ckp    0      1p
Cpadn    ckn    0      1p

{levels}

Xfwd     ckp ckn vbn ck8 ck8b vddf 0 rx_fwdclk
Xdly     ck8 ck8b dly0 dly1 dly2 dly3 dly4 dly5 cks cksb vddd 0 rx_clkdly

* slicers, deserialiser and divider stand-in
Ccks     cks    0      12f
Ccksb    cksb   0      12f

* The operating point of this netlist fails in ngspice (NaN from the OSDI
* models), so the run starts from uic and the slow nodes get initial values.
{initial}
.tran 1p {stop} uic
.control
run
set wr_singlescale
set wr_vecnames
wrdata {wave} {probes}
.endc
.end
"""


# ============================================================================
# Measurements
# ============================================================================

def crossings(time, wave, level, rising):
    above = wave >= level
    if rising:
        index = np.where(~above[:-1] & above[1:])[0]
    else:
        index = np.where(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = wave[index], wave[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def window(times, start):
    kept = times[times >= start]
    if kept.size < 3:
        raise BenchError(f"only {kept.size} edges after {start * 1e9:.2f} ns")
    return kept


def duty_error(time, wave, level, start):
    rises = window(crossings(time, wave, level, True), start)
    falls = crossings(time, wave, level, False)
    highs = []
    for rise in rises:
        later = falls[falls > rise]
        if later.size and later[0] - rise < PERIOD:
            highs.append(later[0] - rise)
    if len(highs) < 3:
        raise BenchError("too few complete high phases to measure duty")
    return float(np.mean(highs)) - HALF


def pad_crossings(data):
    return crossings(data["time"], data["v(ckp)"] - data["v(ckn)"], 0.0, True)


def pad_to_rise(data, wave, level, start, floor=None):
    """Delay from the pad crossing to a rising edge, periods included."""
    time = data["time"]
    pads = pad_crossings(data)
    rises = crossings(time, data[wave], level, True)
    if pads.size == 0:
        raise BenchError("no pad crossing")
    late = window(rises, start)
    folded = []
    for rise in late:
        before = pads[pads < rise]
        if before.size == 0:
            raise BenchError(f"{wave} rises before any pad crossing")
        folded.append(rise - before[-1])

    # Circular mean, because a delay near a whole period folds to both ends.
    phase = np.angle(np.mean(np.exp(2j * np.pi * np.array(folded) / PERIOD)))
    folded = float(phase % (2 * np.pi)) * PERIOD / (2 * np.pi)

    # Long codes can leave power-up edges near the first pad edge, so the
    # sweep unfolds each code against the code below it instead.
    if floor is not None:
        return folded + np.ceil((floor - folded) / PERIOD) * PERIOD

    # Whole periods come from the first edge after the static start.
    first_pad = pads[0]
    early = rises[(rises > T0 - 50e-12) & (rises <= first_pad)]
    if early.size:
        raise BenchError(f"{wave} rises before the first pad crossing")
    first = rises[rises > first_pad]
    if first.size == 0:
        raise BenchError(f"{wave} never rises")
    periods = round((first[0] - first_pad - folded) / PERIOD)
    return folded + periods * PERIOD


def pad_shape(data, start):
    time, wave = data["time"], data["v(ckp)"]
    kept = wave[time >= start]
    low, high = np.percentile(kept, 1), np.percentile(kept, 99)
    swing = high - low
    twenty = window(crossings(time, wave, low + 0.2 * swing, True), start)
    eighty = crossings(time, wave, low + 0.8 * swing, True)
    edges = [eighty[eighty > t][0] - t for t in twenty if np.any(eighty > t)]
    return swing, float(np.mean(edges))


def mean_power(data, current, vdd, start):
    time = data["time"]
    stop = start + np.floor((time[-1] - start) / PERIOD) * PERIOD
    kept = (time >= start) & (time <= stop)
    charge = np.trapezoid(-data[current][kept], time[kept])
    return charge * vdd / (time[kept][-1] - time[kept][0])


# ============================================================================
# Runs
# ============================================================================

def simulate(corner, code, stop, folder, state=None, name=None):
    folder = Path(folder) / (name or f"dly{code}")
    folder.mkdir(parents=True, exist_ok=True)
    wave = folder / "wave.txt"
    log = ngspice.run(deck(corner, code, stop, wave, state), folder)
    if "no such vector" in log.lower():
        raise BenchError(f"missing waveform in {folder}")
    names = WAVES + [f"v({node})" for node in STATE]
    return ngspice.read_wrdata(wave, names)


def settle(corner, folder):
    vdd = corners.corner(corner)["vdd"]
    data = simulate(corner, 0, SETTLE_STOP, folder, name="settle")
    start = SETTLE_STOP - SETTLE_WINDOW
    time = data["time"]
    swing, edge = pad_shape(data, start)
    rises = window(crossings(time, data["v(cks)"], vdd / 2, True), start)
    falls_b = crossings(time, data["v(cksb)"], vdd / 2, False)
    rises_b = window(crossings(time, data["v(cksb)"], vdd / 2, True), start)
    skew = np.mean([falls_b[falls_b > t - HALF][0] - t for t in rises[:-1]])
    spacing = np.mean([rises_b[rises_b > t][0] - t for t in rises[:-1]]) - HALF
    figures = {
        "pad_swing_mv": swing * 1e3,
        "pad_edge_20_80_ps": edge * 1e12,
        "ck8_duty_error_ps": duty_error(time, data["v(ck8)"], vdd / 2, start) * 1e12,
        "ck8b_duty_error_ps": duty_error(time, data["v(ck8b)"], vdd / 2, start) * 1e12,
        "cks_duty_error_ps": duty_error(time, data["v(cks)"], vdd / 2, start) * 1e12,
        "cksb_duty_error_ps": duty_error(time, data["v(cksb)"], vdd / 2, start) * 1e12,
        "cks_cksb_crossing_skew_ps": skew * 1e12,
        "cksb_rise_spacing_error_ps": spacing * 1e12,
        "fwdclk_power_mw": mean_power(data, "i(vddf)", vdd, start) * 1e3,
        "clkdly_power_mw": mean_power(data, "i(vddd)", vdd, start) * 1e3,
    }
    end = time[-1] - PERIOD
    state = {}
    for node in STATE:
        kept = data[f"v({node})"][time >= end]
        state[node] = float(np.mean(kept))
    return figures, state


def sweep(corner, codes, folder, state):
    vdd = corners.corner(corner)["vdd"]
    delays, previous = {}, None
    for code in codes:
        data = simulate(corner, code, CODE_STOP, folder, state)
        start = CODE_STOP - CODE_WINDOW
        if code == codes[0]:
            ck8 = pad_to_rise(data, "v(ck8)", vdd / 2, start)
            print(f"pad_to_ck8_ps {ck8 * 1e12:.2f}", flush=True)
        floor = None if previous is None else delays[previous] - 10e-12
        delays[code] = pad_to_rise(data, "v(cks)", vdd / 2, start, floor)
        previous = code
        print(f"pad_to_cks_ps[{code}] {delays[code] * 1e12:.2f}", flush=True)
    return delays


# ============================================================================
# Main
# ============================================================================

def main():
    parser = argparse.ArgumentParser(description="rx_fwdclk and rx_clkdly bench")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--codes", default="all",
                        help="'all', 'key' (0 16 32 48 63) or a comma list")
    parser.add_argument("--work", default=None, help="run folder")
    args = parser.parse_args()

    if args.codes == "all":
        codes = list(range(64))
    elif args.codes == "key":
        codes = list(KEY_CODES)
    else:
        codes = sorted({int(text) for text in args.codes.split(",")})
    if not codes or min(codes) < 0 or max(codes) > 63:
        raise BenchError(f"codes must lie in 0..63: {args.codes}")
    folder = Path(args.work or tempfile.mkdtemp(prefix="rx_clock_"))

    figures, state = settle(args.corner, folder)
    for name, value in figures.items():
        print(f"{name} {value:.3f}", flush=True)
    delays = sweep(args.corner, codes, folder, state)

    steps = {code: delays[code] - delays[previous]
             for previous, code in zip(codes, codes[1:]) if code == previous + 1}
    for code, step in steps.items():
        print(f"step_ps[{code}] {step * 1e12:.3f}")
    if steps:
        print(f"step_max_ps {max(steps.values()) * 1e12:.3f}")
        print(f"step_min_ps {min(steps.values()) * 1e12:.3f}")
        print(f"monotonic {int(min(steps.values()) > 0)}")
    print(f"range_ps {(delays[codes[-1]] - delays[codes[0]]) * 1e12:.2f}"
          f" (codes {codes[0]} to {codes[-1]})")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, ngspice.SimulationError, corners.CornerError) as error:
        print(f"rx_clock: {error}", file=sys.stderr)
        sys.exit(1)
