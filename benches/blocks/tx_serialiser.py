#!/usr/bin/env python3
# ============================================================================
# tx_serialiser.py  PRBS7 testbench of tx_mux84 and tx_ser41
# ============================================================================

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from fesduplex import corners, ngspice  # noqa: E402
from fesduplex.measure import prbs7  # noqa: E402

# ============================================================================
# Timing
# ============================================================================

UI       = 62.5e-12
T0       = 200e-12
EDGE     = 15e-12
CK2      = 500e-12
CK4      = 250e-12
LAUNCH   = 380e-12     # d[7:0] edge start after ck2 edge start
WORDS    = 62
FIRST    = 2           # words before this one cover start-up
SEED     = 0x5A

MARGIN_MIN = 10e-12
SKEW_MAX   = 0.5e-12
POWER_MAX  = 2.0e-3

MUX_SPICE = ROOT / "spice" / "tx_mux84.sp"
SER_SPICE = ROOT / "spice" / "tx_ser41.sp"


class BenchError(Exception):
    pass


# ============================================================================
# Stimulus
# ============================================================================

def word_bits(words):
    return prbs7(8 * words, SEED).astype(int).reshape(words, 8)


def data_pwl(levels, vdd):
    """Bit j of word w is launched at T0 + LAUNCH + (w - 1) * CK2."""
    points = [(0.0, levels[0] * vdd)]
    for word in range(1, len(levels)):
        if levels[word] == levels[word - 1]:
            continue
        start = T0 + LAUNCH + (word - 1) * CK2
        points.append((start, levels[word - 1] * vdd))
        points.append((start + EDGE, levels[word] * vdd))
    return " ".join(f"{time * 1e12:.3f}p {value:.4f}" for time, value in points)


def clock(name, pin, delay, period, vdd, inverted=False):
    low, high = (vdd, 0.0) if inverted else (0.0, vdd)
    width = period / 2 - EDGE
    return (f"V{name} src_{pin} 0 PULSE({low} {high} {delay * 1e12:.3f}p "
            f"{EDGE * 1e12:.0f}p {EDGE * 1e12:.0f}p {width * 1e12:.3f}p {period * 1e12:.3f}p)\n"
            f"R{name} src_{pin} {pin} 50\n")


# ============================================================================
# Deck
# ============================================================================

PROBES = (["dout", "doutb", "ck2", "p0"]
          + [f"d{j}" for j in range(8)]
          + [f"q{i}" for i in range(4)]
          + ["xmux.c2", "xmux.c2b"]
          + [f"xser.{name}" for name in ("c0", "c90", "c180", "c270", "s0", "s90", "s180", "s270",
                                         "m0", "m1", "m2", "m3", "g2", "g3", "h3",
                                         "f0", "f1", "f2", "f3", "xt")])


def deck(corner, bits, folder, stop_time):
    vdd = corners.corner(corner)["vdd"]
    lines = ["tx_mux84 and tx_ser41 PRBS7 testbench", corners.header(corner)]
    for path in (MUX_SPICE, SER_SPICE):
        if not path.is_file():
            raise BenchError(f"no netlist at {path}")
        lines.append(f".include {path}")

    lines.append("\n* Supplies")
    lines.append("Vmux vdd_mux 0 {vdd}")
    lines.append("Vser vdd_ser 0 {vdd}")
    lines.append("Vload vdd_load 0 {vdd}")

    lines.append("\n* Clocks through 50 ohm")
    text = clock("ck2", "ck2", T0, CK2, vdd) + clock("ck2b", "ck2b", T0, CK2, vdd, inverted=True)
    for index, phase in enumerate(("p0", "p90", "p180", "p270")):
        text += clock(phase, phase, T0 + index * UI, CK4, vdd)
    lines.append(text)

    lines.append("* Word stream through 50 ohm")
    for j in range(8):
        lines.append(f"Vd{j} src_d{j} 0 PWL({data_pwl(bits[:, j], vdd)})")
        lines.append(f"Rd{j} src_d{j} d{j} 50")

    lines.append("\n* Blocks")
    lines.append("Xmux d0 d1 d2 d3 d4 d5 d6 d7 ck2 ck2b q0 q1 q2 q3 vdd_mux 0 tx_mux84")
    lines.append("Xser q0 q1 q2 q3 p0 p90 p180 p270 dout doutb vdd_ser 0 tx_ser41")

    # dout and doutb carry equal loads, a copy of the 8/8-fin input inverter
    # of tx_driver and tx_replica with its junctions and 0.15 fF of wire,
    # each driving a copy of itself.
    lines.append("\n* Next-stage loads")
    for pin, first, second in (("dout", "ld", "ld2"), ("doutb", "lr", "lr2")):
        for drain, gate in ((first, pin), (second, first)):
            lines.append(f"Np_{drain} {drain} {gate} vdd_load vdd_load pmos_lvt l=21n nfin=8 "
                         "asej=7.128e-15 adej=7.128e-15 psej=282n pdej=282n")
            lines.append(f"Nn_{drain} {drain} {gate} 0 0 nmos_lvt l=21n nfin=8 "
                         "asej=7.128e-15 adej=7.128e-15 psej=282n pdej=282n")
        for net in (pin, first, second):
            lines.append(f"Cw_load_{net} {net} 0 {{0.15f*wire}}")
    lines.append("")

    start, stop = T0 + FIRST * CK2, T0 + (len(bits) - 1) * CK2
    probes = " ".join(f"v({name})" for name in PROBES)
    # The transient starts from zero (uic) because the operating point of the
    # latches fails at ss_cold. The control block quits because ngspice -b
    # would run the whole transient a second time after it.
    lines.append(f"""* Analysis
.tran 0.5p {stop_time * 1e12:.0f}p 0 0.5p uic
.meas tran imux avg i(Vmux) from={start * 1e12:.1f}p to={stop * 1e12:.1f}p
.meas tran iser avg i(Vser) from={start * 1e12:.1f}p to={stop * 1e12:.1f}p

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
run
wrdata {folder}/waves.txt {probes}
quit
.endc
.end
""")
    return "\n".join(lines), vdd, (start, stop)


# ============================================================================
# Waveform timing
# ============================================================================

def crossings(time, wave, level, direction=0):
    """Linear-interpolated crossing times; direction +1 rising, -1 falling, 0 both."""
    above = wave > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    rising = above[index + 1]
    if direction > 0:
        index = index[rising]
    elif direction < 0:
        index = index[~rising]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = wave[index], wave[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def cause_delay(causes, effects, span):
    """Mean delay from each effect back to the latest cause before it."""
    delays = []
    for effect in effects[(effects > span[0]) & (effects < span[1])]:
        before = causes[causes < effect]
        if before.size:
            delays.append(effect - before[-1])
    if not delays:
        raise BenchError("no edges to time the output path")
    if max(delays) > UI:
        raise BenchError(f"an output path stage takes {max(delays) * 1e12:.1f} ps, over one UI")
    return float(np.mean(delays))


def capture_margin(data_edges, closing, span):
    """Worst setup and hold of data edges about closing clock edges inside span."""
    setup, hold = [], []
    for edge in closing:
        if not span[0] <= edge <= span[1]:
            continue
        before = data_edges[data_edges < edge]
        after = data_edges[data_edges > edge]
        if before.size:
            setup.append(edge - before[-1])
        if after.size:
            hold.append(after[0] - edge)
    if not setup or not hold:
        raise BenchError("no data edge around a closing clock edge")
    return min(setup), min(hold)


def window_margin(data_edges, opening, closing, span):
    """Worst distance of data edges from the slots [open, close] inside span."""
    before_open, after_close = [], []
    for start in opening:
        if not span[0] <= start <= span[1]:
            continue
        ends = closing[closing > start]
        if not ends.size:
            continue
        end = ends[0]
        if end - start > 1.5 * UI:
            raise BenchError(f"slot at {start * 1e12:.1f} ps is {(end - start) * 1e12:.1f} ps long")
        inside = data_edges[(data_edges >= start) & (data_edges <= end)]
        if inside.size:
            raise BenchError(f"data edge inside the slot at {start * 1e12:.1f} ps")
        before = data_edges[data_edges < start]
        after = data_edges[data_edges > end]
        if before.size:
            before_open.append(start - before[-1])
        if after.size:
            after_close.append(after[0] - end)
    if not before_open or not after_close:
        raise BenchError("no data edge around a slot")
    return min(before_open), min(after_close)


def edge_times(time, wave, vdd):
    """Mean 20-80% rise and fall times."""
    low, high = 0.2 * vdd, 0.8 * vdd
    rise, fall = [], []
    rise_low, rise_high = crossings(time, wave, low, +1), crossings(time, wave, high, +1)
    for t in crossings(time, wave, 0.5 * vdd, +1):
        start, end = rise_low[rise_low <= t], rise_high[rise_high >= t]
        if start.size and end.size:
            rise.append(end[0] - start[-1])
    fall_high, fall_low = crossings(time, wave, high, -1), crossings(time, wave, low, -1)
    for t in crossings(time, wave, 0.5 * vdd, -1):
        start, end = fall_high[fall_high <= t], fall_low[fall_low >= t]
        if start.size and end.size:
            fall.append(end[0] - start[-1])
    if not rise or not fall:
        raise BenchError("no full edge found")
    return float(np.mean(rise)), float(np.mean(fall))


def skew(true_edges, complement_edges):
    """true minus complement crossing time, nearest pairs."""
    values = []
    for edge in true_edges:
        nearest = complement_edges[np.argmin(np.abs(complement_edges - edge))]
        if abs(nearest - edge) > UI / 2:
            raise BenchError(f"no complementary edge near {edge * 1e12:.1f} ps")
        values.append(edge - nearest)
    if not values:
        raise BenchError("no output edges")
    return np.array(values)


def grid_timing(rising, falling, delay, span, pin):
    """Peak-to-peak offset of the edges from the UI grid that starts at
    T0 + delay, and the mean rising minus the mean falling offset."""
    offsets = []
    for edges in (rising, falling):
        inside = edges[(edges > span[0]) & (edges < span[1])]
        if inside.size < 10:
            raise BenchError(f"{pin} has only {inside.size} edges of one polarity in the window")
        offset = (inside - T0 - delay + UI / 2) % UI - UI / 2
        if np.abs(offset).max() > UI / 4:
            raise BenchError(f"{pin} edges are up to {np.abs(offset).max() * 1e12:.1f} ps "
                             "off the expected grid")
        offsets.append(offset)
    both = np.concatenate(offsets)
    return float(both.max() - both.min()), float(np.mean(offsets[0]) - np.mean(offsets[1]))


# ============================================================================
# Checks
# ============================================================================

def sample_times(words, phase):
    """Centre of UI j of word w, counted from the ck2 edge that captured it."""
    word = np.arange(words)[:, None]
    bit = np.arange(8)[None, :]
    return T0 + word * CK2 + CK4 + bit * UI + phase + UI / 2


def check(waves, bits, vdd, span):
    time = waves["time"]
    half = 0.5 * vdd
    edge = {name: crossings(time, waves[f"v({name})"], half) for name in PROBES}
    rise = {name: crossings(time, waves[f"v({name})"], half, +1) for name in PROBES}
    fall = {name: crossings(time, waves[f"v({name})"], half, -1) for name in PROBES}
    results = {}

    # Output delay from the phase edge start, through slot gates and output stages
    slot_clocks = ["xser.s0", "xser.s90", "xser.s180", "xser.s270"]
    opening = np.sort(np.concatenate([rise[name] for name in slot_clocks]))
    pins = rise["p0"][(rise["p0"] > span[0]) & (rise["p0"] < span[1])]
    if not pins.size:
        raise BenchError("no p0 edges in the window")
    delay = (float(np.mean((pins - T0) % CK4))
             + cause_delay(rise["p0"], rise["xser.s0"], span)
             + cause_delay(opening, edge["xser.xt"], span)
             + cause_delay(edge["xser.xt"], edge["dout"], span))
    results["output_delay"] = delay

    # Every output edge must sit near the grid that this delay predicts
    for pin in ("dout", "doutb"):
        jitter, duty = grid_timing(rise[pin], fall[pin], delay, span, pin)
        results[f"jitter_{pin}"] = jitter
        results[f"dcd_{pin}"] = duty

    # Serial order, d0 first
    times = sample_times(len(bits), delay)
    level = np.interp(times, time, waves["v(dout)"]) > half
    checked = slice(FIRST, len(bits) - 1)
    sent = bits[checked]
    got = level[checked].astype(int)
    if times[checked].max() > time[-1] - UI:
        raise BenchError("the run ends before the last checked bit")
    results["bits"] = sent.size
    results["errors"] = int(np.sum(sent != got))
    if results["errors"]:
        flat_sent = bits.reshape(-1)
        flat_got = level.reshape(-1).astype(int)
        best = min(range(-8, 9), key=lambda shift: np.sum(
            flat_got[8 * FIRST + 8:-16] != np.roll(flat_sent, shift)[8 * FIRST + 8:-16]))
        results["best_shift"] = best

    # mux84 capture, even latches on c2 rising, odd on c2 falling
    worst = []
    for i in range(4):
        setup, _ = capture_margin(edge[f"d{i}"], rise["xmux.c2"], span)
        _, hold = capture_margin(edge[f"d{i + 4}"], fall["xmux.c2"], span)
        worst += [setup, hold]
    results["mux_setup"] = min(worst[0::2])
    results["mux_hold"] = min(worst[1::2])

    # ser41 latches, closing on the fall of their enable
    # Master-to-slave hand-offs are left out because their hold is set by the
    # master's own delay.
    latches = [("q0", "xser.c0"), ("q1", "xser.c90"), ("q2", "xser.c90"), ("q3", "xser.c90"),
               ("xser.g2", "xser.c0"), ("xser.g3", "xser.c0"), ("xser.h3", "xser.c90")]
    setups, holds = [], []
    for data, enable in latches:
        setup, hold = capture_margin(edge[data], fall[enable], span)
        setups.append(setup)
        holds.append(hold)
    results["retime_setup"] = min(setups)
    results["retime_hold"] = min(holds)

    # Slots, open on phase i rising, closed on phase i-1 falling
    before, after = [], []
    for i in range(4):
        first, last = window_margin(edge[f"xser.f{i}"], rise[slot_clocks[i]],
                                    fall[slot_clocks[i - 1]], span)
        before.append(first)
        after.append(last)
    results["slot_before"] = min(before)
    results["slot_after"] = min(after)
    results["retime_margin"] = min(min(setups), min(holds), min(before), min(after))

    # Complementary outputs
    dout_rise = rise["dout"][(rise["dout"] > span[0]) & (rise["dout"] < span[1])]
    dout_fall = fall["dout"][(fall["dout"] > span[0]) & (fall["dout"] < span[1])]
    results["skew_rise"] = skew(dout_rise, fall["doutb"])
    results["skew_fall"] = skew(dout_fall, rise["doutb"])
    inside = (time > span[0]) & (time < span[1])
    results["edge_dout"] = edge_times(time[inside], waves["v(dout)"][inside], vdd)
    results["edge_doutb"] = edge_times(time[inside], waves["v(doutb)"][inside], vdd)
    return results


# ============================================================================
# Main
# ============================================================================

def main():
    parser = argparse.ArgumentParser(description="PRBS7 testbench of tx_mux84 and tx_ser41")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--words", type=int, default=WORDS, help=f"2 GHz words sent (default {WORDS})")
    parser.add_argument("--folder", default=None, help="run folder (default build/blocks/tx_serialiser/<corner>)")
    args = parser.parse_args()
    folder = Path(args.folder or ROOT / "build" / "blocks" / "tx_serialiser" / args.corner).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    try:
        if not 6 <= args.words <= WORDS:
            raise BenchError(f"--words must be from 6 to {WORDS}")
        bits = word_bits(args.words)
        stop_time = T0 + (args.words + 1) * CK2
        text, vdd, span = deck(args.corner, bits, folder, stop_time)
        log, usage = ngspice.run_timed(text, folder, name="tx_serialiser")
        current = ngspice.measures(log, ["imux", "iser"])
        waves = ngspice.read_wrdata(folder / "waves.txt", [f"v({name})" for name in PROBES])
        results = check(waves, bits, vdd, span)
    except (BenchError, ngspice.SimulationError, corners.CornerError) as error:
        print(f"tx_serialiser: FAIL: {error}", file=sys.stderr)
        return 1

    power_mux = -current["imux"] * vdd
    power_ser = -current["iser"] * vdd
    power = power_mux + power_ser
    skew_rise, skew_fall = results["skew_rise"], results["skew_fall"]
    worst_skew = max(np.abs(skew_rise).max(), np.abs(skew_fall).max())
    delay = results["output_delay"]
    ps = 1e12

    print(f"corner              = {args.corner}")
    print(f"bits                = {results['bits']}")
    print(f"errors              = {results['errors']}")
    print(f"mux_setup_ps        = {results['mux_setup'] * ps:.1f}")
    print(f"mux_hold_ps         = {results['mux_hold'] * ps:.1f}")
    print(f"retime_setup_ps     = {results['retime_setup'] * ps:.1f}")
    print(f"retime_hold_ps      = {results['retime_hold'] * ps:.1f}")
    print(f"slot_before_ps      = {results['slot_before'] * ps:.1f}")
    print(f"slot_after_ps       = {results['slot_after'] * ps:.1f}")
    print(f"retime_margin_ps    = {results['retime_margin'] * ps:.1f}")
    print(f"skew_dout_rise_ps   = {skew_rise.mean() * ps:.3f} (from {skew_rise.min() * ps:.3f} to {skew_rise.max() * ps:.3f})")
    print(f"skew_dout_fall_ps   = {skew_fall.mean() * ps:.3f} (from {skew_fall.min() * ps:.3f} to {skew_fall.max() * ps:.3f})")
    print(f"edge_dout_ps        = {results['edge_dout'][0] * ps:.2f} rise, {results['edge_dout'][1] * ps:.2f} fall")
    print(f"edge_doutb_ps       = {results['edge_doutb'][0] * ps:.2f} rise, {results['edge_doutb'][1] * ps:.2f} fall")
    print(f"output_delay_ps     = {delay * ps:.1f} from the phase edge start to dout")
    print(f"dout_jitter_ps      = {results['jitter_dout'] * ps:.1f} peak to peak, data-dependent")
    print(f"doutb_jitter_ps     = {results['jitter_doutb'] * ps:.1f} peak to peak, data-dependent")
    print(f"dout_duty_ps        = {results['dcd_dout'] * ps:+.2f} rising minus falling crossing")
    print(f"doutb_duty_ps       = {results['dcd_doutb'] * ps:+.2f} rising minus falling crossing")
    print(f"latency_ps          = {(CK2 - LAUNCH + CK4 + delay) * ps:.1f} from word launch to the d0 edge at dout")
    print(f"power_mux84_mw      = {power_mux * 1e3:.3f}")
    print(f"power_ser41_mw      = {power_ser * 1e3:.3f}")
    print(f"power_mw            = {power * 1e3:.3f}")
    print(f"energy_pj_per_bit   = {power / 16e9 * 1e12:.4f}")
    print(f"ngspice_cpu_s       = {usage['cpu_s']:.1f}")

    failures = []
    if results["errors"]:
        failures.append(f"{results['errors']} bit errors (best match at a shift of {results['best_shift']} UI)")
    for name in ("mux_setup", "mux_hold", "retime_margin"):
        if results[name] < MARGIN_MIN:
            failures.append(f"{name} {results[name] * ps:.1f} ps is below {MARGIN_MIN * ps:.0f} ps")
    if worst_skew > SKEW_MAX:
        failures.append(f"dout/doutb skew {worst_skew * ps:.3f} ps is above {SKEW_MAX * ps:.1f} ps")
    if power > POWER_MAX:
        failures.append(f"power {power * 1e3:.3f} mW is above {POWER_MAX * 1e3:.1f} mW")
    for failure in failures:
        print(f"tx_serialiser: FAIL: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
