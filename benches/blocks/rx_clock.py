#!/usr/bin/env python3
# ============================================================================
# rx_clock.py  Forwarded clock receiver and delay line bench
# ============================================================================

import argparse
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from fesduplex import corners, extract, measure, ngspice  # noqa: E402

PERIOD        = 125e-12
HALF          = PERIOD / 2
T0            = 200e-12
IREF          = 20e-6
SETTLE_STOP   = 10e-9
SETTLE_WINDOW = 2e-9
SWEEP_LEAD    = 3e-9           # from the settled state to the first timed code
CODE_HOLD     = 3              # periods a code in the sweep, of which the last is timed
COARSE_HOLD   = 5              # periods after a change of the coarse code
MAX_STEP      = 2e-12
WORKERS       = 2
CHANNEL_OHMS  = 35             # about 260 mV a wire at the pads, as in the lane

# Limits
STEP_LIMIT    = 2e-12
TWO_UI        = 125e-12

# Pad crossing to cks rising at dly 0, from this bench at each corner
# (make bench-clock CORNER=...). The corner spread of the clock path is the
# largest less the smallest; the running corner uses its own live figure.
CODE0_DELAY = {
    "tt":      115.36e-12,
    "ss_hot":  142.39e-12,
    "ss_cold": 132.77e-12,
    "ff_cold": 97.54e-12,
}

WAVES = ["v(ckp)", "v(ckn)", "v(ck8)", "v(ck8b)", "v(cks)", "v(cksb)",
         "i(vddf)", "i(vddd)"]
STATE = ["xfwd.vm", "xfwd.xvm", "xfwd.fa", "xfwd.xfa", "xfwd.fb", "xfwd.xfb",
         "iref", "vbn", "xbias.dec"]


class BenchError(Exception):
    pass


# ============================================================================
# Deck
# ============================================================================

def code_width(path=ROOT / "spice" / "rx_clkdly.sp"):
    try:
        return extract.code_width(extract.ports(Path(path).read_text(), "rx_clkdly"), "dly")
    except (OSError, extract.ExtractError) as error:
        raise BenchError(f"cannot read the dly ports of {path}: {error}") from error


def code_sources(schedule, width, vdd):
    """One PWL source a bit, stepping through (time, code) pairs."""
    lines = []
    for bit in range(width):
        first = vdd * (schedule[0][1] >> bit & 1)
        changes = [(when, vdd * (code >> bit & 1)) for when, code in schedule[1:]]
        if not changes:
            lines.append(f"Vdly{bit}  dly{bit}  0  {first:.5f}")
            continue
        points = extract.steps(changes, first)
        lines.append(extract.pwl_text(f"Vdly{bit}", f"dly{bit}", "0", points).rstrip())
    return "\n".join(lines)


def cell_path(cell, cells=None):
    path = Path((cells or {}).get(cell, ROOT / "spice" / f"{cell}.sp"))
    if not path.is_file():
        raise BenchError(f"no netlist for {cell} at {path}")
    return path


def deck(corner, schedule, width, stop, wave, state=None, cells=None):
    vdd = corners.corner(corner)["vdd"]
    initial = ""
    if state:
        initial = extract.state_lines(state)
    probes = " ".join(WAVES + [f"v({node})" for node in STATE])
    dly = " ".join(f"dly{bit}" for bit in range(width))
    return f"""rx_clock {corner} dly {' '.join(str(code) for _, code in schedule)}
{corners.header(corner)}
.include {ROOT}/benches/models/channel.sp
.include {cell_path("rx_bias", cells)}
.include {cell_path("rx_fwdclk", cells)}
.include {cell_path("rx_clkdly", cells)}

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

* Channel stand-in, not the interposer line. The series resistors set the
* swing at the pads, which carry the lane's pad and ESD load.
Rchp     linep  ckp    {CHANNEL_OHMS}
Rchn     linen  ckn    {CHANNEL_OHMS}
Xpadp    ckp    0      pad_esd
Xpadn    ckn    0      pad_esd

* codes
{code_sources(schedule, width, vdd)}

Xfwd     ckp ckn vbn ck8 ck8b vddf 0 rx_fwdclk
Xdly     ck8 ck8b {dly} cks cksb vddd 0 rx_clkdly

* slicers, deserialiser and divider stand-in
Ccks     cks    0      12f
Ccksb    cksb   0      12f

* The operating point of this netlist fails in ngspice (NaN from the OSDI
* models), so the run starts from uic and the slow nodes get initial values.
{initial}
.options klu
.tran {MAX_STEP} {stop} uic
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


def pad_crossings(data, rising=True):
    return crossings(data["time"], data["v(ckp)"] - data["v(ckn)"], 0.0, rising)


def pad_to_rise(data, wave, level, start, stop):
    """Delay from the pad crossing to a rising edge, whole periods included."""
    time = data["time"]
    pads = pad_crossings(data)
    rises = crossings(time, data[wave], level, True)
    if pads.size == 0:
        raise BenchError("no pad crossing")
    timed = rises[(rises > start) & (rises <= stop)]
    try:
        folded = extract.folded_delay(timed, pads, PERIOD)
    except extract.ExtractError as error:
        raise BenchError(f"{wave}: {error}") from error

    # Whole periods come from the first edge after the static start
    first_pad = pads[0]
    early = rises[(rises > T0 - 50e-12) & (rises <= first_pad)]
    if early.size:
        raise BenchError(f"{wave} rises before the first pad crossing")
    first = rises[rises > first_pad]
    if first.size == 0:
        raise BenchError(f"{wave} never rises")
    periods = round((first[0] - first_pad - folded) / PERIOD)
    return folded + periods * PERIOD


def edge_20_80(time, wave, start):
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

def simulate(corner, schedule, width, stop, folder, state=None, cells=None):
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    wave = folder / "wave.txt"
    log, usage = ngspice.run_timed(deck(corner, schedule, width, stop, wave, state, cells), folder)
    if "no such vector" in log.lower():
        raise BenchError(f"missing waveform in {folder}")
    names = WAVES + [f"v({node})" for node in STATE]
    data = ngspice.read_wrdata(wave, names)
    if data["time"][-1] < stop * 0.999:
        raise BenchError(f"the run in {folder} stopped at {data['time'][-1]:.4e} s of {stop:.4e} s")
    return data, usage["cpu_s"]


def settle(corner, width, folder, cells=None):
    vdd = corners.corner(corner)["vdd"]
    data, cpu = simulate(corner, [(0.0, 0)], width, SETTLE_STOP, Path(folder) / "settle", cells=cells)
    start = SETTLE_STOP - SETTLE_WINDOW
    time = data["time"]
    swing, edge = edge_20_80(time, data["v(ckp)"], start)
    _, cks_edge = edge_20_80(time, data["v(cks)"], start)
    rises = window(crossings(time, data["v(cks)"], vdd / 2, True), start)
    falls_b = crossings(time, data["v(cksb)"], vdd / 2, False)
    rises_b = window(crossings(time, data["v(cksb)"], vdd / 2, True), start)
    skew = np.mean([falls_b[falls_b > t - HALF][0] - t for t in rises[:-1]])
    spacing = np.mean([rises_b[rises_b > t][0] - t for t in rises[:-1]]) - HALF
    figures = {
        "pad_swing_mv": swing * 1e3,
        "pad_edge_20_80_ps": edge * 1e12,
        "cks_edge_20_80_ps": cks_edge * 1e12,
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
    return figures, state, cpu


def sweep_deck(corner, codes, width, folder, state):
    """Folded cks and cksb delays of consecutive codes in one run."""
    vdd = corners.corner(corner)["vdd"]

    # Codes change a quarter period after the pad's rising crossing. A change
    # of the coarse code races in the select decode and can drop a bus for
    # one edge, and the slow buses at ss_hot carry it over two more periods,
    # so those codes are held longer before they are timed.
    when = T0 + np.ceil((SWEEP_LEAD - T0) / PERIOD) * PERIOD + PERIOD / 4
    schedule = [(0.0, codes[0])]
    for code in codes[1:]:
        schedule.append((when, code))
        when += (COARSE_HOLD if code % 8 == 0 else CODE_HOLD) * PERIOD
    stop = when
    data, cpu = simulate(corner, schedule, width, stop, folder, state)
    time = data["time"]
    rises = crossings(time, data["v(cks)"], vdd / 2, True)
    rises_b = crossings(time, data["v(cksb)"], vdd / 2, True)
    pads, pads_b = pad_crossings(data, True), pad_crossings(data, False)
    ends = [when for when, _ in schedule[1:]] + [stop]
    cks, cksb = [], []
    for end in ends:
        try:
            cks.append(extract.folded_delay(rises[(rises > end - PERIOD) & (rises <= end)],
                                            pads, PERIOD))
            cksb.append(extract.folded_delay(rises_b[(rises_b > end - PERIOD) & (rises_b <= end)],
                                             pads_b, PERIOD))
        except extract.ExtractError as error:
            raise BenchError(f"{folder}: {error}") from error

    # Whole periods of the first code, which the run starts from the settled state
    first_end = ends[0]
    absolute = {name: pad_to_rise(data, f"v({name})", vdd / 2, first_end - PERIOD, first_end)
                for name in ("ck8", "cks")}
    return cks, cksb, absolute, cpu


def sweep(corner, codes, width, folder, state, workers):
    size = -(-len(codes) // workers)
    groups = [codes[index:index + size] for index in range(0, len(codes), size)]
    with ThreadPoolExecutor(workers) as pool:
        jobs = [pool.submit(sweep_deck, corner, group, width, Path(folder) / f"sweep{index}", state)
                for index, group in enumerate(groups)]
        results = [job.result() for job in jobs]
    folded = [value for cks, _, _, _ in results for value in cks]
    folded_b = [value for _, cksb, _, _ in results for value in cksb]
    cpu = sum(result[3] for result in results)
    absolute = results[0][2]
    first = folded[0] + round((absolute["cks"] - folded[0]) / PERIOD) * PERIOD
    delays = extract.unfold(folded, first, PERIOD, 10e-12)
    skews = [((late - early + HALF) % PERIOD) - HALF for early, late in zip(folded, folded_b)]
    return delays, skews, absolute["ck8"], cpu


# ============================================================================
# Main
# ============================================================================

def spread(corner, live):
    table = dict(CODE0_DELAY, **{corner: live})
    missing = sorted(name for name, value in table.items() if value is None)
    if missing:
        raise BenchError(f"no dly 0 delay recorded for {', '.join(missing)}, so the range "
                         "limit is unknown; run those corners and fill CODE0_DELAY")
    return max(table.values()) - min(table.values())


def parse_codes(text, width):
    top = 2 ** width - 1
    if text == "all":
        return list(range(top + 1))
    try:
        low, high = (int(part) for part in text.split("-"))
    except ValueError as error:
        raise BenchError(f"codes must be 'all' or a range such as 0-15: {text}") from error
    if not 0 <= low < high <= top:
        raise BenchError(f"codes must lie in 0..{top}: {text}")
    return list(range(low, high + 1))


def main():
    parser = argparse.ArgumentParser(description="rx_fwdclk and rx_clkdly bench")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--codes", default="all", help="'all' or a range such as 0-15")
    parser.add_argument("--workers", type=int, default=WORKERS, help="simulations at once (1 or 2)")
    parser.add_argument("--work", default=None, help="run folder")
    args = parser.parse_args()
    if args.workers not in (1, 2):
        raise BenchError("--workers must be 1 or 2")

    width = code_width()
    codes = parse_codes(args.codes, width)
    # ngspice runs in each run's own folder, so a relative --work would send
    # the waveform files to a path that does not exist there.
    folder = Path(args.work or tempfile.mkdtemp(prefix="rx_clock_")).resolve()

    figures, state, cpu_settle = settle(args.corner, width, folder)
    for name, value in figures.items():
        print(f"{name} {value:.3f}", flush=True)
    delays, skews, ck8, cpu_sweep = sweep(args.corner, codes, width, folder, state, args.workers)
    print(f"pad_to_ck8_ps {ck8 * 1e12:.2f}")
    for code, delay in zip(codes, delays):
        print(f"pad_to_cks_ps[{code}] {delay * 1e12:.2f}")

    summary = measure.delay_steps(codes, delays)
    print(f"range_ps {summary['range_s'] * 1e12:.2f} (codes {codes[0]} to {codes[-1]})")
    print(f"step_max_ps {summary['step_max_s'] * 1e12:.3f} (to code {summary['code_max']})")
    print(f"step_min_ps {summary['step_min_s'] * 1e12:.3f} (to code {summary['code_min']})")
    print(f"monotonic {'yes' if summary['monotonic'] else 'no'}")
    print(f"cksb_skew_ps_worst {max(skews, key=abs) * 1e12:.3f}")
    print(f"cpu_s_settle {cpu_settle:.1f}")
    print(f"cpu_s_sweep {cpu_sweep:.1f}")

    if codes != list(range(2 ** width)):
        print("partial sweep: limits not checked")
        return 0
    corner_spread = spread(args.corner, delays[0])
    range_limit = TWO_UI + corner_spread
    print(f"corner_spread_ps {corner_spread * 1e12:.2f}")
    print(f"range_limit_ps {range_limit * 1e12:.2f}")
    misses = measure.delay_line_misses(summary, STEP_LIMIT, range_limit)
    for miss in misses:
        print(f"rx_clock: {miss} limit missed", file=sys.stderr)
    return 1 if misses else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, ngspice.SimulationError, corners.CornerError, ValueError) as error:
        print(f"rx_clock: {error}", file=sys.stderr)
        sys.exit(1)
