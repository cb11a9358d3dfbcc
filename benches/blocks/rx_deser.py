#!/usr/bin/env python3
# ============================================================================
# rx_deser.py  Slicer, divider and deserialiser testbench
# ============================================================================

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from fesduplex import corners, ngspice  # noqa: E402
from fesduplex.measure import prbs7  # noqa: E402

# Timing and sources
UI             = 62.5e-12
PERIOD         = 2 * UI
EDGE           = 15e-12
VCM            = 0.45
R_SOURCE_DATA  = 360
R_SOURCE_CLOCK = 50
CLOCK_START    = 100e-12
SETTLE         = 1.5e-9
SIZES          = {"small": 0.010, "large": 0.250}

# Pass lines
MARGIN_MIN_PS  = 10.0
VOS_RANGE_MIN  = 0.130
VOS_STEP_MAX   = 0.004
VOS_CODES      = [(1, 63), (1, 32), (1, 31), (1, 1), (1, 0), (0, 0), (0, 1), (0, 31), (0, 32), (0, 63)]

BLOCKS         = ["rx_slicer", "rx_deser", "rx_clkdiv"]
LOAD_INVERTER  = "pmos_lvt l=21n nfin={n}", "nmos_lvt l=21n nfin={n}"


class BenchError(Exception):
    pass


# ============================================================================
# Stimulus
# ============================================================================

def pwl(times_levels):
    return " ".join(f"{t * 1e12:.3f}p {v:.5f}" for t, v in times_levels)


def data_pwl(bits, start, high, low):
    points = [(0.0, high if bits[0] else low)]
    for index in range(1, len(bits)):
        if bits[index] != bits[index - 1]:
            edge = start + index * UI
            points.append((edge - EDGE / 2, high if bits[index - 1] else low))
            points.append((edge + EDGE / 2, high if bits[index] else low))
    return pwl(points)


def clock_source(name, node, delay):
    width = PERIOD / 2 - EDGE
    return (f"V{name} {name}_src 0 PULSE(0 {{vdd}} {delay * 1e12:.3f}p {EDGE * 1e12:.0f}p "
            f"{EDGE * 1e12:.0f}p {width * 1e12:.3f}p {PERIOD * 1e12:.3f}p)\n"
            f"R{name} {name}_src {node} {R_SOURCE_CLOCK}\n")


def code_lines(prefix, sign, code):
    nets = [f"{prefix}_vos{bit}" for bit in range(6)] + [f"{prefix}_vsign"]
    levels = [(code >> bit) & 1 for bit in range(6)] + [sign]
    text = "".join(f"V{net} {net} 0 {'{vdd}' if level else 0}\n" for net, level in zip(nets, levels))
    return " ".join(nets), text


def includes():
    text = ""
    for block in BLOCKS:
        path = ROOT / "spice" / f"{block}.sp"
        if not path.is_file():
            raise BenchError(f"missing block netlist {path}")
        text += f".include {path}\n"
    return text


def inverter(name, node, fins):
    p, n = (device.format(n=fins) for device in LOAD_INVERTER)
    return (f"N{name}p {name}_y {node} vdd vdd {p}\n"
            f"N{name}n {name}_y {node} 0 0 {n}\n")


# ============================================================================
# PRBS run
# ============================================================================

def prbs_deck(corner, amplitude, bits, code):
    clock_delay = CLOCK_START
    clock_mid = clock_delay + EDGE / 2
    data_start = clock_mid + 4 * PERIOD - UI / 2
    stop = data_start + len(bits) * UI + 2 * PERIOD
    high, low = VCM + amplitude / 2, VCM - amplitude / 2
    vos_nets, vos_text = code_lines("c", *code)

    deck = "rx_deser prbs testbench\n" + corners.header(corner) + includes()
    deck += "Vslicer vdds 0 {vdd}\nVdeser vddd 0 {vdd}\nVdivider vddc 0 {vdd}\nVdd vdd 0 {vdd}\n"
    deck += vos_text

    # clocks and data
    deck += clock_source("cks", "cks", clock_delay)
    deck += clock_source("cksb", "cksb", clock_delay + UI)
    deck += f"Vinp inp_src 0 PWL({data_pwl(bits, data_start, high, low)})\n"
    deck += f"Vinn inn_src 0 PWL({data_pwl(bits, data_start, low, high)})\n"
    deck += f"Rinp inp_src inp {R_SOURCE_DATA}\nRinn inn_src inn {R_SOURCE_DATA}\n"

    # device under test
    deck += f"Xeven inp inn cks {vos_nets} de deb vdds 0 rx_slicer\n"
    deck += f"Xodd inp inn cksb {vos_nets} do dob vdds 0 rx_slicer\n"
    deck += "Xdiv cks cksb ck4 ck4b ck2 ck2b vddc 0 rx_clkdiv\n"
    deck += ("Xdes de do cks cksb ck4 ck4b ck2 "
             + " ".join(f"d{i}" for i in range(8)) + " vddd 0 rx_deser\n")

    # loads
    deck += inverter("rclk", "ck2", 4)
    for index in range(8):
        deck += inverter(f"flop{index}", f"d{index}", 2)

    start = SETTLE
    deck += f".tran 1p {stop * 1e12:.1f}p 0 1p uic\n"
    for source in ("slicer", "deser", "divider"):
        deck += f".meas tran i_{source} avg i(V{source}) from={start * 1e12:.1f}p to={stop * 1e12:.1f}p\n"
    vectors = ["cks", "cksb", "de", "do", "xdes.rk", "ck4", "ck4b", "ck2", "xdes.ev", "xdes.ae", "xdes.ao",
               "xdes.be", "xdes.bo", "xdes.be1", "xdes.bo1", "xdes.c2", "xdes.afe1", "xdes.afo1",
               "xdes.bfe1", "xdes.bfo1"] + [f"d{i}" for i in range(8)]
    deck += (".control\nrun\nset wr_singlescale\nset wr_vecnames\n"
             "wrdata waves.txt " + " ".join(f"v({name})" for name in vectors) + "\n.endc\n.end\n")
    return deck, vectors, data_start, stop


def crossings(time, wave, level, direction=0):
    above = wave > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    if direction > 0:
        index = index[above[index + 1]]
    elif direction < 0:
        index = index[~above[index + 1]]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = wave[index], wave[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def nearest_distance(edges, transitions):
    if len(edges) == 0 or len(transitions) == 0:
        raise BenchError("no clock edges or no data transitions to time against")
    transitions = np.sort(transitions)
    spots = np.searchsorted(transitions, edges)
    before = transitions[np.clip(spots - 1, 0, len(transitions) - 1)]
    after = transitions[np.clip(spots, 0, len(transitions) - 1)]
    return np.minimum(np.abs(edges - before), np.abs(after - edges))


def clock_to_q(time, clock, q, level, start):
    rises = crossings(time, clock, level, +1)
    moves = crossings(time, q, level)
    moves = moves[moves > start]
    if len(moves) < 10:
        raise BenchError("slicer output hardly moves, so no clock-to-q delay")
    spots = np.searchsorted(rises, moves) - 1
    if np.any(spots < 0):
        raise BenchError("slicer output moved before any clock edge")
    delay = moves - rises[spots]
    if np.any(delay > PERIOD):
        raise BenchError(f"slicer clock-to-q of {delay.max() * 1e12:.1f} ps exceeds a clock period")
    return delay


def align(received, sent):
    best = None
    for offset in range(-len(received) + 1, len(sent)):
        lo = max(0, -offset)
        hi = min(len(received), len(sent) - offset)
        if hi - lo < len(received) // 2:
            continue
        errors = int(np.sum(received[lo:hi] != sent[lo + offset:hi + offset]))
        if best is None or errors < best[0]:
            best = (errors, hi - lo, offset)
    if best is None:
        raise BenchError("too few received bits to align against the sent stream")
    return best


def run_prbs(corner, amplitude, label, bit_count, code, folder):
    bits = prbs7(bit_count).astype(int)
    deck, vectors, data_start, stop = prbs_deck(corner, amplitude, bits, code)
    log = ngspice.run(deck, folder / label, name="prbs")
    currents = ngspice.measures(log, ["i_slicer", "i_deser", "i_divider"])
    names = [f"v({name})" for name in vectors]
    waves = ngspice.read_wrdata(folder / label / "waves.txt", names)
    time = waves["time"]
    wave = {name: waves[f"v({name})"] for name in vectors}
    vdd = corners.corner(corner)["vdd"]
    level = vdd / 2
    start = SETTLE

    # words on ck2 falling
    samples = crossings(time, wave["ck2"], level, -1)
    samples = samples[samples > start]
    if len(samples) < 8:
        raise BenchError(f"{label}: only {len(samples)} ck2 edges after settling")
    received = []
    for moment in samples:
        for index in range(8):
            received.append(int(np.interp(moment, time, wave[f"d{index}"]) > level))
    received = np.array(received)
    errors, compared, offset = align(received, bits)

    # slicer clock-to-q
    even = clock_to_q(time, wave["cks"], wave["de"], level, start)
    odd = clock_to_q(time, wave["cksb"], wave["do"], level, start)

    # retiming margins
    def edges(name, direction):
        found = crossings(time, wave[name], level, direction)
        return found[found > start]

    def moves(*names):
        found = np.concatenate([crossings(time, wave[name], level) for name in names])
        return found[found > start - PERIOD]

    margins = {
        "retime": nearest_distance(edges("xdes.rk", +1), moves("de")).min(),
        "rank1": nearest_distance(edges("ck4", 0), moves("xdes.ev", "do")).min(),
        "rank2": nearest_distance(edges("xdes.c2", 0),
                                  moves("xdes.ae", "xdes.ao", "xdes.be", "xdes.bo")).min(),
    }
    relatch = min(
        nearest_distance(edges("ck4", -1), moves("xdes.be1", "xdes.bo1")).min(),
        nearest_distance(edges("xdes.c2", -1),
                         moves("xdes.afe1", "xdes.afo1", "xdes.bfe1", "xdes.bfo1")).min())

    # output timing against ck2
    rises = edges("ck2", +1)
    outputs = moves(*[f"d{i}" for i in range(8)])
    spots = np.searchsorted(rises, outputs) - 1
    valid = spots >= 0
    output_delay = outputs[valid] - rises[spots[valid]]

    power = {key: -currents[f"i_{key}"] * vdd * 1e3 for key in ("slicer", "deser", "divider")}
    return {"errors": errors, "bits": compared, "offset": offset, "even": even, "odd": odd,
            "margins": margins, "relatch": relatch, "output_delay": output_delay, "power": power}


# ============================================================================
# Threshold trim
# ============================================================================

def vos_deck(corner, points):
    deck = "rx_slicer threshold testbench\n" + corners.header(corner) + includes()
    deck += "Vdd vdd 0 {vdd}\n"
    deck += (f"Vck ck_src 0 PULSE(0 {{vdd}} 200p {EDGE * 1e12:.0f}p {EDGE * 1e12:.0f}p "
             f"{(PERIOD / 2 - EDGE) * 1e12:.3f}p {PERIOD * 1e12:.3f}p)\n")
    for index, ((sign, code), differential) in enumerate(points):
        nets, text = code_lines(f"k{index}", sign, code)
        deck += text
        deck += (f"Vp{index} p{index}_src 0 {VCM + differential / 2:.6f}\n"
                 f"Vn{index} n{index}_src 0 {VCM - differential / 2:.6f}\n"
                 f"Rp{index} p{index}_src p{index} {R_SOURCE_DATA}\n"
                 f"Rn{index} n{index}_src n{index} {R_SOURCE_DATA}\n"
                 f"Rck{index} ck_src ck{index} {R_SOURCE_CLOCK}\n"
                 f"X{index} p{index} n{index} ck{index} {nets} q{index} qb{index} vdd 0 rx_slicer\n")
        deck += inverter(f"load{index}", f"q{index}", 2)
    # Five decisions, because the idle side of the trim floats and settles
    # over several cycles from the uic start
    deck += ".tran 0.5p 790p 0 0.5p uic\n"
    for index in range(len(points)):
        deck += f".meas tran q{index} FIND v(q{index}) AT=765p\n"
    return deck + ".end\n"


def thresholds(corner, folder, rounds=12, span=0.25):
    # Bisect every code at once, one slicer per code and round
    low = {code: -span for code in VOS_CODES}
    high = {code: span for code in VOS_CODES}
    vdd = corners.corner(corner)["vdd"]
    for round_index in range(rounds + 2):
        if round_index == 0:
            points = [(code, low[code]) for code in VOS_CODES]
        elif round_index == 1:
            points = [(code, high[code]) for code in VOS_CODES]
        else:
            points = [(code, (low[code] + high[code]) / 2) for code in VOS_CODES]
        log = ngspice.run(vos_deck(corner, points), folder / "vos" / f"round{round_index}", name="vos")
        found = ngspice.measures(log, [f"q{index}" for index in range(len(points))])
        for index, (code, differential) in enumerate(points):
            one = found[f"q{index}"] > vdd / 2
            if round_index == 0 and one:
                raise BenchError(f"code {code} decides 1 at {differential * 1e3:.0f} mV, beyond the search span")
            if round_index == 1 and not one:
                raise BenchError(f"code {code} decides 0 at {differential * 1e3:.0f} mV, beyond the search span")
            if round_index >= 2:
                if one:
                    high[code] = differential
                else:
                    low[code] = differential
    return {code: (low[code] + high[code]) / 2 for code in VOS_CODES}


# ============================================================================
# Main
# ============================================================================

def main():
    parser = argparse.ArgumentParser(description="rx_slicer, rx_clkdiv and rx_deser testbench")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--bits", type=int, default=168)
    parser.add_argument("--vsign", type=int, default=0, choices=(0, 1))
    parser.add_argument("--vos", type=int, default=0, choices=range(64), metavar="0..63")
    parser.add_argument("--part", default="all", choices=("all", "prbs", "vos"))
    parser.add_argument("--sizes", default="both", choices=("both", "small", "large"),
                        help="input swings of the PRBS runs")
    parser.add_argument("--folder", default=None)
    args = parser.parse_args()

    folder = Path(args.folder or ROOT / "build" / "benches" / "rx_deser" / args.corner)
    failures = []
    try:
        results = {}
        if args.part in ("all", "prbs"):
            results = {label: run_prbs(args.corner, amplitude, label, args.bits, (args.vsign, args.vos), folder)
                       for label, amplitude in SIZES.items() if args.sizes in ("both", label)}
        levels = thresholds(args.corner, folder) if args.part in ("all", "vos") else None
    except (ngspice.SimulationError, corners.CornerError, BenchError) as error:
        print(f"rx_deser: FAIL {error}")
        return 1

    print(f"corner                  {args.corner}")
    if results:
        # bits and delays
        for label, result in results.items():
            delays = np.concatenate([result["even"], result["odd"]]) * 1e12
            print(f"{label:5s} errors            {result['errors']}")
            print(f"{label:5s} bits              {result['bits']}")
            print(f"{label:5s} slicer_delay_ps   {delays.mean():.1f} (min {delays.min():.1f}, max {delays.max():.1f})")
            for stage, value in result["margins"].items():
                print(f"{label:5s} margin_{stage}_ps {value * 1e12:6.1f}")
            print(f"{label:5s} relatch_hold_ps   {result['relatch'] * 1e12:.1f}")
            print(f"{label:5s} d_after_ck2_ps    {result['output_delay'].min() * 1e12:.1f} to "
                  f"{result['output_delay'].max() * 1e12:.1f}")
            if result["errors"]:
                failures.append(f"{result['errors']} errors at the {label} input")
            if result["bits"] < 127:
                failures.append(f"only {result['bits']} bits compared at the {label} input")

        all_delays = np.concatenate([np.concatenate([r["even"], r["odd"]]) for r in results.values()])
        spread = (all_delays.max() - all_delays.min()) * 1e12
        margin = min(min(r["margins"].values()) for r in results.values()) * 1e12
        print(f"errors                  {sum(r['errors'] for r in results.values())}")
        print(f"bits                    {sum(r['bits'] for r in results.values())}")
        for label, result in results.items():
            print(f"slicer_delay_{label}_ps   {np.mean(np.concatenate([result['even'], result['odd']])) * 1e12:.1f}")
        print(f"slicer_delay_spread_ps  {spread:.1f}")
        print(f"margin_ps               {margin:.1f}")
        if margin < MARGIN_MIN_PS:
            failures.append(f"retiming margin {margin:.1f} ps is below {MARGIN_MIN_PS} ps")

        # power at the large input where it was run
        power = results["large" if "large" in results else "small"]["power"]
        print(f"slicer_pair_mw          {power['slicer']:.3f}")
        print(f"deser_mw                {power['deser']:.3f}")
        print(f"clkdiv_mw               {power['divider']:.3f}")

    # threshold trim
    if levels is not None:
        order = [(0, 63), (0, 32), (0, 31), (0, 1), (0, 0), (1, 0), (1, 1), (1, 31), (1, 32), (1, 63)]
        for sign, code in order:
            print(f"vos sign {sign} code {code:2d}    threshold_mv {levels[(sign, code)] * 1e3:8.2f}")
        negative, positive = levels[(0, 63)], levels[(1, 63)]
        average = (positive - negative) / 126
        steps = [levels[(sign, high)] - levels[(sign, low)] for sign in (0, 1)
                 for low, high in ((0, 1), (31, 32))]
        steps = [step if sign else -step for step, sign in zip(steps, (0, 0, 1, 1))]
        split = abs(levels[(1, 0)] - levels[(0, 0)])
        print(f"vos_range_mv            {negative * 1e3:.1f} to {positive * 1e3:.1f}")
        print(f"vos_step_mean_mv        {average * 1e3:.2f}")
        print(f"vos_step_max_mv         {max(steps) * 1e3:.2f}")
        print(f"vos_zero_split_mv       {split * 1e3:.2f}")
        ramp = [levels[key] for key in order]
        if any(b <= a for a, b in zip(ramp[:4], ramp[1:5])) or any(b <= a for a, b in zip(ramp[5:], ramp[6:])):
            failures.append("threshold is not monotonic in the code")
        if positive < VOS_RANGE_MIN or negative > -VOS_RANGE_MIN:
            failures.append("threshold range is short of 130 mV")
        if max(steps) > VOS_STEP_MAX or average > VOS_STEP_MAX:
            failures.append("threshold step exceeds 4 mV")
        if split > average / 2:
            failures.append("code 0 threshold depends on the sign")

    for failure in failures:
        print(f"rx_deser: FAIL {failure}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
