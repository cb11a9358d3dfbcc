#!/usr/bin/env python3
# ============================================================================
# model.py  Block extraction, training and model figures at one corner
# ============================================================================

import argparse
import dataclasses
import json
import resource
import subprocess
import sys
import time
from concurrent.futures import FIRST_COMPLETED, ProcessPoolExecutor, wait
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from fesduplex import extract, measure, ngspice  # noqa: E402
from fesduplex.extract import CK2, DT, EDGE, RAMP, T0, UI, WORD_LAUNCH  # noqa: E402

HERE = Path(__file__).resolve().parent

# ============================================================================
# Plan
# ============================================================================

# Pulses run: one segment a pulse. A segment changes the replica code, waits
# twelve UI for the replica's rest level to settle, fits its baseline over
# two, launches its bit and keeps WINDOW UI of the pulse. The rest level moves
# with the code (parked trim branches) and took about 6 UI to settle after a
# change to rep 0 at tt, and a baseline fitted on that slope put a ramp of up
# to 36 mV into the pulse. The far-end segment, when it is run, comes last so
# that the start-up has died away.
FIRST_SLOT  = 6            # TX data are valid from slot 4 at tt
PRE         = 14
BASELINE    = 2
WINDOW      = 9
SEGMENT     = PRE + WINDOW
SEGMENTS    = ("quiet", 0, 63, 32)
SETTLE_CODE = 32

# Pulse records handed to the model, in UI from launch
LENGTH      = 64
AC_STEP     = 62.5e6       # record of 16 ns, so the line's slow tail fits
AC_POINTS   = 2048         # to 128 GHz
AC_SWEEP    = "dec 40 10meg 130g"

# Amplifier, noise and slicer
PK_CODES    = range(16)
PK_MIDDLE   = 8
NOISE_CODES = (0, 15)      # the noise is close to linear in the code
NOISE_SWEEP = "dec 10 1meg 1t"
NOISE_TOP   = 1e12
VOS_CODES   = (-32, 32)
VOS_SPAN    = 0.2          # covers +-32 codes up to 6 mV a code
VOS_ROUNDS  = 4
VOS_PROBES  = 3            # per code and round, so each round gains two bits
VOS_READ    = 2            # decision read, counted in clock edges
SLICER_OHMS = 800          # amplifier load resistance at its middle code
TRANSFER_EDGE   = 0.02     # pad sweep ends inside the supply, in V
TRANSFER_STEP   = 0.005
TRANSFER_REACH  = 0.10     # subtractor range kept in the table, in V
TRANSFER_POINTS = 81

# Clock path
CLOCK_HOLD  = 6            # 8 GHz periods a code, longer than the path delay at 7 bits
CLOCK_KEEP  = 1            # of which the last is timed
CLOCK_TAIL  = 5            # periods after the clock stops
CLOCK_LEAD  = 8            # periods for the duty corrector to settle on the channel
PERIOD      = 2 * UI

# Model
PHASES      = 16           # phases of our data against the far end's, over one UI
JITTER_RMS  = 0.3e-12
TT_CORNER   = "tt"

BENIGN = (r"singular matrix",)


class BenchError(Exception):
    pass


# ============================================================================
# Stand-in loads
# ============================================================================

def slicer_load(env):
    text = Path(env["SIGNOFF_NETLIST"]).read_text()
    return extract.input_load(text, "rx_slicer", ("inp", "inn"), "slicer_inputs")


def deser_load(env):
    text = Path(env["SIGNOFF_NETLIST"]).read_text()
    return extract.clock_load(text, "rx_deser", ("cks", "cksb"), "deser_clocks")


# ============================================================================
# Pulses run: echo, own and far-end pulses through lane_tx
# ============================================================================

def pulse_plan(far=False):
    """Slots and times of the segments of the pulses run."""
    plan = []
    for index, name in enumerate(SEGMENTS + (("far",) if far else ())):
        start = FIRST_SLOT + index * SEGMENT
        plan.append({"name": name, "start": start, "bit": start + PRE,
                     "launch": extract.tx_slot(start + PRE),
                     "change": extract.tx_slot(start),
                     "end": extract.tx_slot(start + SEGMENT)})
    return plan


def pulse_deck(env, state, far=False):
    vdd = env["vdd"]
    plan = pulse_plan(far)
    slots = plan[-1]["start"] + SEGMENT
    words = int(np.ceil(slots / 8)) + 1
    bits = np.zeros(8 * words)
    for segment in plan:
        if segment["name"] != "far":
            bits[segment["bit"]] = 1
    rows = extract.tx_words(bits)

    # Clocks and words
    clocks = (extract.clock("Vck2", "ck2", CK2, T0, vdd)
              + extract.clock("Vck2b", "ck2b", CK2, T0 + CK2 / 2, vdd))
    for index, phase in enumerate(("p0", "p90", "p180", "p270")):
        clocks += extract.clock(f"V{phase}", phase, CK2 / 2, T0 + index * UI, vdd)
    data = ""
    for bit in range(8):
        points = extract.pwl(rows[:, bit], T0 + WORD_LAUNCH - CK2, 0.0, vdd, step=CK2)
        data += extract.pwl_text(f"Vd{bit}", f"d{bit}_s", "0", points)
        data += f"Rd{bit} d{bit}_s d{bit} 50\n"

    # Replica code and quiet over the segments
    changes = {bit: [] for bit in range(6)}
    quiet = []
    for segment in plan:
        name = segment["name"]
        code = SETTLE_CODE if name in ("far", "quiet") else name
        for bit in range(6):
            changes[bit].append((segment["change"], vdd * (code >> bit & 1)))
        quiet.append((segment["change"], vdd if name == "quiet" else 0.0))
    replica = ""
    for bit in range(6):
        points = extract.steps(changes[bit], vdd * (SETTLE_CODE >> bit & 1))
        replica += extract.pwl_text(f"Vrep{bit}", f"rep{bit}_s", "0", points)
        replica += f"Rrep{bit} rep{bit}_s rep{bit} 50\n"
    replica += extract.pwl_text("Vrquiet", "rquiet_s", "0", extract.steps(quiet, 0.0))
    replica += "Rrquiet rquiet_s rquiet 50\n"

    # Far end: quiet at mid level, one bit to vdd in its segment
    points = [(0.0, 0.0), (RAMP, vdd / 2)]
    if far:
        launch = plan[-1]["launch"]
        points += [(launch - EDGE / 2, vdd / 2), (launch + EDGE / 2, vdd),
                   (launch + UI - EDGE / 2, vdd), (launch + UI + EDGE / 2, vdd / 2)]
    far_source = extract.pwl_text("Vfar", "farsrc", "0", points)

    stop = plan[-1]["end"]
    deck = extract.render(HERE / "pulses.sp", HEADER=env["SIGNOFF_HEADER"],
                          NETLIST=env["SIGNOFF_NETLIST"], ROOT=ROOT, RAMP=f"{RAMP:.4e}",
                          CLOCKS=clocks, WORDS=data, REPLICA=replica,
                          PK=" ".join(extract.code_nets(PK_MIDDLE, 4)), FAR=far_source,
                          LOADS=slicer_load(env), START=extract.state_lines(state),
                          STOP=f"{stop:.5e}")
    return deck, plan, stop


def check_tx(time, dout, plan, vdd):
    """Our data must be zeros outside the own bits and one UI high at each."""
    for segment in plan:
        inside = (time >= segment["change"]) & (time < segment["end"])
        high = dout[inside] > vdd / 2
        if segment["name"] == "far":
            if high.any():
                raise BenchError("dout moves during the far-end segment, where our data must "
                                 "hold zero")
            continue
        rises = extract.crossings(time[inside], dout[inside], vdd / 2, True)
        falls = extract.crossings(time[inside], dout[inside], vdd / 2, False)
        if len(rises) != 1 or len(falls) != 1 or not 0.6 * UI < falls[0] - rises[0] < 1.4 * UI:
            raise BenchError(f"dout does not carry one isolated bit in the {segment['name']} segment")
        if rises[0] < segment["launch"]:
            raise BenchError(f"dout rises before its slot in the {segment['name']} segment")


def job_pulses(env, folder, state, far=False):
    deck, plan, stop = pulse_deck(env, state, far)
    _, cpu = extract.simulate(deck, folder, "pulses")
    wave = ngspice.read_wrdata(Path(folder) / "pulses.txt")
    time = wave["time"]
    if time[-1] < stop * 0.999:
        raise BenchError(f"the pulses run stopped at {time[-1]:.4e} s of {stop:.4e} s")
    check_tx(time, wave["v(xtx.dout)"], plan, env["vdd"])

    sub = wave["v(subp)"] - wave["v(subn)"]
    out = {"cpu": cpu}
    for segment in plan:
        name, launch = segment["name"], segment["launch"]
        grab = {node: extract.pulse_from_wave(time, values, launch, BASELINE * UI, WINDOW * UI)
                for node, values in (("sub", sub), ("pad", wave["v(pad)"]),
                                     ("far", wave["v(farpad)"]))}
        if name == "far":
            # The far bit swings from the quiet mid level to vdd, half a full bit
            out["far_sub_tran"] = 2 * grab["sub"]
            out["far_pad_tran"] = 2 * grab["pad"]
        elif name == "quiet":
            out["echo_quiet_sub"] = grab["sub"]
        else:
            out[f"echo_sub_{name}"] = grab["sub"]
            if name == SETTLE_CODE:
                out["own_pad"] = grab["pad"]
                out["own_far"] = grab["far"]
    return out


# ============================================================================
# Front AC: far end and neighbours to the subtractor and the far receiver
# ============================================================================

def job_front(env, folder):
    sources = {"far": "vfar", "nearside": "vnn", "farside": "vnf"}
    control = []
    previous = None
    for name, source in sources.items():
        if previous:
            control.append(f"alter {previous} acmag=0")
        control += [f"alter {source} acmag=1", f"ac {AC_SWEEP}",
                    "let sub_re = real(v(subp)-v(subn))", "let sub_im = imag(v(subp)-v(subn))",
                    "let far_re = real(v(farpad)-v(farrep))", "let far_im = imag(v(farpad)-v(farrep))",
                    "let pad_re = real(v(pad))", "let pad_im = imag(v(pad))",
                    f"wrdata {name}.txt sub_re sub_im far_re far_im pad_re pad_im"]
        previous = source
    deck = extract.render(HERE / "front.sp", HEADER=env["SIGNOFF_HEADER"],
                          NETLIST=env["SIGNOFF_NETLIST"], ROOT=ROOT,
                          PK=" ".join(extract.code_nets(PK_MIDDLE, 4)), LOADS=slicer_load(env),
                          START="", CONTROL="\n".join(control))
    _, cpu = extract.simulate(deck, folder, "front", allow=BENIGN)
    out = {"cpu": cpu}
    for name in sources:
        columns = ngspice.read_wrdata(Path(folder) / f"{name}.txt")
        freq = columns["frequency"]
        for node in ("sub", "far", "pad"):
            _, response = extract.uniform_response(freq, extract.complex_columns(columns, node),
                                                   AC_STEP, AC_POINTS)
            out[f"{name}_{node}"] = extract.ac_pulse(AC_STEP * np.arange(1, AC_POINTS + 1),
                                                     response, env["vdd"], LENGTH * UI)
        if name == "far":
            low = freq < 100e6
            ratio = (extract.complex_columns(columns, "sub") / extract.complex_columns(columns, "pad"))
            out["sub_gain"] = float(np.mean(ratio[low].real))
    return out


# ============================================================================
# Amplifier AC at every pk code
# ============================================================================

def front_copy(tag, pk):
    """One copy of rx_bias, rx_sub and rx_amp with its slicer loads, driven
    from padsrc and repsrc, its nets suffixed with tag."""
    return (f"Iref_{tag}  vdd iref_{tag} 20u\n"
            f"Xbias_{tag} iref_{tag} vbn_{tag} vdd 0 rx_bias\n"
            f"Rpad_{tag}  padsrc pad_{tag} 25\n"
            f"Rrep_{tag}  repsrc rep_{tag} 200\n"
            f"Xsub_{tag}  pad_{tag} rep_{tag} subp_{tag} subn_{tag} vdd 0 rx_sub\n"
            f"Xamp_{tag}  subp_{tag} subn_{tag} {pk} vbn_{tag} outp_{tag} outn_{tag} vdd 0 rx_amp\n"
            f"Xloade_{tag} outp_{tag} outn_{tag} vdd 0 slicer_inputs\n"
            f"Xloado_{tag} outp_{tag} outn_{tag} vdd 0 slicer_inputs\n")


def job_amp(env, folder):
    copies, prints, ratios = [], [], []
    names = []
    for code in PK_CODES:
        tag = f"k{code:02d}"
        pk = " ".join(extract.code_nets(code, 4))
        copies.append(front_copy(tag, pk))
        prints.append(f"print v(outp_{tag}) v(outn_{tag})")
        ratio = f"(v(outp_{tag})-v(outn_{tag}))/(v(subp_{tag})-v(subn_{tag}))"
        ratios += [f"let h{tag}_re = real({ratio})", f"let h{tag}_im = imag({ratio})"]
        names += [f"h{tag}_re", f"h{tag}_im"]
    ratios.append("wrdata amp.txt " + " ".join(names))
    deck = extract.render(HERE / "amp.sp", HEADER=env["SIGNOFF_HEADER"],
                          NETLIST=env["SIGNOFF_NETLIST"], LOADS=slicer_load(env),
                          COPIES="\n".join(copies),
                          PRINT="\n".join(prints), POINTS=AC_POINTS, STEP=f"{AC_STEP:.6g}",
                          STOP=f"{AC_STEP * AC_POINTS:.6g}", RATIOS="\n".join(ratios))
    log, cpu = extract.simulate(deck, folder, "amp", allow=BENIGN)
    columns = ngspice.read_wrdata(Path(folder) / "amp.txt")
    freq = columns["frequency"]
    extract.uniform_grid(freq, AC_STEP)
    levels = ngspice.measures(log, [f"v({side}_k{code:02d})" for code in PK_CODES
                                    for side in ("outp", "outn")])
    response = {code: extract.complex_columns(columns, f"hk{code:02d}") for code in PK_CODES}
    for code, values in response.items():
        if values[0].real <= 0:
            raise BenchError(f"rx_amp at pk {code} inverts: outp - outn does not follow subp - subn")
    common = {code: (levels[f"v(outp_k{code:02d})"] + levels[f"v(outn_k{code:02d})"]) / 2
              for code in PK_CODES}
    return {"cpu": cpu, "freq": freq, "response": response, "common": common}


def job_transfer(env, folder):
    """outp - outn against subp - subn at every pk code, pad swept over the supply."""
    vdd = env["vdd"]
    copies, differences, names = [], [], []
    for code in PK_CODES:
        tag = f"k{code:02d}"
        pk = " ".join(extract.code_nets(code, 4))
        copies.append(front_copy(tag, pk))
        differences += [f"let in{tag} = v(subp_{tag})-v(subn_{tag})",
                        f"let out{tag} = v(outp_{tag})-v(outn_{tag})"]
        names += [f"in{tag}", f"out{tag}"]
    differences.append("wrdata transfer.txt " + " ".join(names))
    deck = extract.render(HERE / "transfer.sp", HEADER=env["SIGNOFF_HEADER"],
                          NETLIST=env["SIGNOFF_NETLIST"], LOADS=slicer_load(env),
                          COPIES="\n".join(copies), START=f"{TRANSFER_EDGE:.4f}",
                          STOP=f"{vdd - TRANSFER_EDGE:.4f}", STEP=f"{TRANSFER_STEP:.4f}",
                          DIFFERENCES="\n".join(differences))
    _, cpu = extract.simulate(deck, folder, "transfer", allow=BENIGN)
    columns = ngspice.read_wrdata(Path(folder) / "transfer.txt")
    curves = {code: transfer_curve(columns[f"ink{code:02d}"], columns[f"outk{code:02d}"], code)
              for code in PK_CODES}
    grid = np.linspace(-TRANSFER_REACH, TRANSFER_REACH, TRANSFER_POINTS)
    return {"cpu": cpu, "input": grid,
            "output": {code: np.interp(grid, *curves[code]) for code in PK_CODES}}


def transfer_curve(sub, out, code):
    """One code's sweep as (input, output), checked for the range and the
    flattening that the model's table needs."""
    sub, out = np.asarray(sub, dtype=float), np.asarray(out, dtype=float)
    if sub.size < 8 or sub.shape != out.shape or not np.all(np.isfinite(sub + out)):
        raise BenchError(f"the transfer sweep at pk {code} is missing or garbled")
    order = np.argsort(sub)
    sub, out = sub[order], out[order]
    if np.any(np.diff(sub) <= 0):
        raise BenchError(f"subp - subn does not move with the pad at pk {code}")
    if sub[0] > -TRANSFER_REACH or sub[-1] < TRANSFER_REACH:
        raise BenchError(f"the transfer sweep at pk {code} spans {sub[0] * 1e3:.0f} to "
                         f"{sub[-1] * 1e3:.0f} mV at the subtractor, short of "
                         f"+-{TRANSFER_REACH * 1e3:.0f} mV")
    if np.any(np.diff(out) < 0):
        raise BenchError(f"outp - outn at pk {code} is not monotonic in subp - subn")
    return sub, out


def amp_figures(freq, response):
    return {"gain_db": extract.gain_db(response),
            "bw_ghz": extract.bandwidth(freq, response) / 1e9,
            "ripple_ps": extract.ripple(freq, response) * 1e12}


# ============================================================================
# Noise at the slicer input
# ============================================================================

def job_noise(env, folder):
    vdd = env["vdd"]
    control = []
    for code in NOISE_CODES:
        for bit in range(4):
            control.append(f"alter vpk{bit} dc={vdd if code >> bit & 1 else 0}")
        control += [f"noise v(outp,outn) vdin {NOISE_SWEEP}", "setplot previous",
                    f"wrdata noise{code:02d}.txt onoise_spectrum", "destroy all"]
    deck = extract.render(HERE / "noise.sp", HEADER=env["SIGNOFF_HEADER"],
                          NETLIST=env["SIGNOFF_NETLIST"], ROOT=ROOT, LOADS=slicer_load(env),
                          START="", CONTROL="\n".join(control))
    _, cpu = extract.simulate(deck, folder, "noise", allow=BENIGN)
    rms = {}
    for code in NOISE_CODES:
        columns = ngspice.read_wrdata(Path(folder) / f"noise{code:02d}.txt")
        rms[code] = extract.noise_rms(columns["frequency"], columns["onoise_spectrum"], NOISE_TOP)
    return {"cpu": cpu, "rms": rms}


def noise_at(rms, code):
    codes = sorted(rms)
    return float(np.interp(code, codes, [rms[key] for key in codes]))


# ============================================================================
# Slicer threshold step
# ============================================================================

def vos_deck(env, probes, common):
    vdd = env["vdd"]
    first = 100e-12
    clock = extract.pulse("Vck", "ck_s", PERIOD, first, vdd)
    copies, measures = [], []
    for index, (code, differential) in enumerate(probes):
        vos = " ".join(extract.signed_nets(code, 6))
        copies.append(f"Vp{index} p{index}_s 0 {common + differential / 2:.6f}\n"
                      f"Vn{index} n{index}_s 0 {common - differential / 2:.6f}\n"
                      f"Rp{index} p{index}_s p{index} {SLICER_OHMS}\n"
                      f"Rn{index} n{index}_s n{index} {SLICER_OHMS}\n"
                      f"Rck{index} ck_s ck{index} 50\n"
                      f"X{index} p{index} n{index} ck{index} {vos} q{index} qb{index} vdd 0 rx_slicer\n"
                      f"Nlp{index} l{index} q{index} vdd vdd pmos_lvt l=21n nfin=2 asej=1.782e-15 "
                      f"adej=1.782e-15 psej=120n pdej=120n\n"
                      f"Nln{index} l{index} q{index} 0 0 nmos_lvt l=21n nfin=2 asej=1.782e-15 "
                      f"adej=1.782e-15 psej=120n pdej=120n\n")
        at = first + (VOS_READ - 0.25) * PERIOD
        measures.append(f".meas tran q{index} FIND v(q{index}) AT={at:.5e}")
    stop = first + (VOS_READ - 0.15) * PERIOD
    return extract.render(HERE / "vos.sp", HEADER=env["SIGNOFF_HEADER"],
                          NETLIST=env["SIGNOFF_NETLIST"], CLOCK=clock, COPIES="\n".join(copies),
                          STOP=f"{stop:.5e}", MEASURES="\n".join(measures))


def job_vos(env, folder, common):
    """Thresholds at VOS_CODES by a search that splits each bracket in four a round."""
    vdd = env["vdd"]
    bracket = {code: (-VOS_SPAN, VOS_SPAN) for code in VOS_CODES}
    cpu = 0.0
    for round_index in range(VOS_ROUNDS):
        probes = []
        for code in VOS_CODES:
            low, high = bracket[code]
            probes += [(code, low + (high - low) * k / (VOS_PROBES + 1))
                       for k in range(1, VOS_PROBES + 1)]
        log, seconds = extract.simulate(vos_deck(env, probes, common),
                                        Path(folder) / f"round{round_index}", "vos")
        cpu += seconds
        found = ngspice.measures(log, [f"q{index}" for index in range(len(probes))])
        ones = [found[f"q{index}"] > vdd / 2 for index in range(len(probes))]
        for code in VOS_CODES:
            low, high = bracket[code]
            for (probe_code, differential), one in zip(probes, ones):
                if probe_code != code:
                    continue
                low, high = extract.bisect_step(low, high, one, differential)
                if one:
                    break
            bracket[code] = (low, high)
    for code, (low, high) in bracket.items():
        if low <= -VOS_SPAN or high >= VOS_SPAN:
            raise BenchError(f"the slicer at vos {code} does not change its decision inside "
                             f"+-{VOS_SPAN * 1e3:.0f} mV")
    thresholds = {code: sum(bracket[code]) / 2 for code in VOS_CODES}
    step = (thresholds[max(VOS_CODES)] - thresholds[min(VOS_CODES)]) / (max(VOS_CODES) - min(VOS_CODES))
    return {"cpu": cpu, "thresholds": thresholds, "step": step}


# ============================================================================
# Clock path delay against the far end's data
# ============================================================================

def clock_codes(width):
    top = 2 ** width - 1
    return sorted({0, 2 ** (width - 2), 2 ** (width - 1), 3 * 2 ** (width - 2), top})


def job_clock(env, folder, state, width, common):
    vdd = env["vdd"]
    codes = clock_codes(width)
    far_start = T0
    clock_at = far_start + UI / 2

    # Codes step on the clock's falling edges, away from the timed rising ones
    holds = [(clock_at + (CLOCK_LEAD + index * CLOCK_HOLD) * PERIOD - PERIOD / 2, code)
             for index, code in enumerate(codes)]
    sources = ""
    for bit in range(width):
        changes = [(when, vdd * (code >> bit & 1)) for when, code in holds[1:]]
        points = extract.steps(changes, vdd * (codes[0] >> bit & 1))
        sources += extract.pwl_text(f"Vdly{bit}", f"dly{bit}_s", "0", points)
        sources += f"Rdly{bit} dly{bit}_s dly{bit} 50\n"

    # The clock stops after the last code, so the last cks edge dates the
    # whole path and fixes how many periods each delay holds.
    periods = int(round((holds[-1][0] + CLOCK_HOLD * PERIOD - clock_at) / PERIOD))
    pattern = [0] + [1, 0] * periods
    clocks = (extract.pwl_text("Vfckp", "farclkp", "0",
                               extract.pwl(pattern, clock_at - UI, 0.0, vdd))
              + extract.pwl_text("Vfckn", "farclkn", "0",
                                 extract.pwl([1 - bit for bit in pattern], clock_at - UI, 0.0, vdd)))
    last_rise = clock_at + (periods - 1) * PERIOD
    stop = last_rise + CLOCK_TAIL * PERIOD
    deck = extract.render(HERE / "clock.sp", HEADER=env["SIGNOFF_HEADER"],
                          NETLIST=env["SIGNOFF_NETLIST"], ROOT=ROOT, RAMP=f"{RAMP:.4e}",
                          CLOCKS=clocks, CODES=sources, LOADS=deser_load(env),
                          DLY=" ".join(f"dly{bit}" for bit in range(width)),
                          INP=f"{common + 0.05:.5f}", INN=f"{common - 0.05:.5f}",
                          START=extract.state_lines(state), STOP=f"{stop:.5e}")
    _, cpu = extract.simulate(deck, folder, "clock")
    wave = ngspice.read_wrdata(Path(folder) / "clock.txt")
    time = wave["time"]
    if time[-1] < stop * 0.999:
        raise BenchError(f"the clock run stopped at {time[-1]:.4e} s of {stop:.4e} s")

    # cks rises with ckp rising if it rests low once the clock has stopped
    rises = extract.crossings(time, wave["v(cks)"], vdd / 2, True)
    rises_b = extract.crossings(time, wave["v(cksb)"], vdd / 2, True)
    inverted = wave["v(cks)"][-1] > vdd / 2
    first_edge = clock_at + (UI if inverted else 0.0)
    launches = first_edge - UI / 2 + np.arange(periods) * PERIOD
    if rises.size == 0 or rises[-1] < launches[-1]:
        raise BenchError("cks has no rising edge after the last forwarded clock edge")
    last = rises[-1] - launches[-1]

    folded, skews = [], []
    for when, code in holds:
        end = when + CLOCK_HOLD * PERIOD
        timed = rises[(rises > end - CLOCK_KEEP * PERIOD) & (rises <= end)]
        folded.append(extract.folded_delay(timed, launches, PERIOD))
        timed_b = rises_b[(rises_b > end - CLOCK_KEEP * PERIOD) & (rises_b <= end)]
        skews.append(extract.folded_delay(timed_b, launches, PERIOD) - folded[-1])
    delays = extract.anchor(extract.unfold(folded, folded[0], PERIOD, 0.25 * PERIOD), last, PERIOD)

    # Every timed edge must have entered the delay line after its code changed
    for (when, code), delay in zip(holds[1:], delays[1:]):
        edge = rises[(rises > when + (CLOCK_HOLD - CLOCK_KEEP) * PERIOD)][0]
        if edge - delay + UI / 2 < when:
            raise BenchError(f"dly {code}: the path delay of {delay * 1e12:.0f} ps outlasts the "
                             f"{CLOCK_HOLD}-period hold")
    skew = [((value - UI + PERIOD / 2) % PERIOD) - PERIOD / 2 for value in skews]
    return {"cpu": cpu, "codes": codes, "delay": delays, "cksb_error": skew, "inverted": inverted}


# ============================================================================
# Slicer offset from the mismatch loop (typical corner only)
# ============================================================================

def job_mismatch(env, folder):
    try:
        from fesduplex import mismatch
    except ImportError as error:
        raise BenchError("the mismatch loop (fesduplex/mismatch.py) is not there, so the slicer "
                         "offset cannot be measured") from error
    before = children_cpu()
    found = mismatch.slicer_offsets(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], folder,
                                    seeds=range(1, 21), workers=1)
    return {"cpu": children_cpu() - before,
            "sigma": float(found["sigma_v"]), "three_sigma_mv": float(found["three_sigma_mv"]),
            "mean": float(found["mean_v"])}


# ============================================================================
# Scheduling
# ============================================================================

def job_settle(env, folder):
    state, cpu = extract.front_state(env, folder)
    return {"cpu": cpu, "state": state}


def plan_jobs(env, folder, corner, width, far=False):
    """Jobs in the order they should start, with what each needs."""
    jobs = [("settle", (), lambda done: (job_settle, env, folder / "settle")),
            ("pulses", ("settle",), lambda done: (job_pulses, env, folder / "pulses",
                                                  done["settle"]["state"], far)),
            ("front", (), lambda done: (job_front, env, folder / "front")),
            ("amp", (), lambda done: (job_amp, env, folder / "amp")),
            ("noise", (), lambda done: (job_noise, env, folder / "noise")),
            ("transfer", (), lambda done: (job_transfer, env, folder / "transfer")),
            ("vos", ("amp",), lambda done: (job_vos, env, folder / "vos",
                                            done["amp"]["common"][PK_MIDDLE])),
            ("clock", ("settle", "amp"), lambda done: (job_clock, env, folder / "clock",
                                                       done["settle"]["state"], width,
                                                       done["amp"]["common"][PK_MIDDLE]))]
    if corner == TT_CORNER:
        jobs.append(("mismatch", (), lambda done: (job_mismatch, env, folder / "mismatch")))
    return jobs


def run_jobs(jobs, workers):
    """Run the jobs on a pool, starting each as soon as what it needs is done.

    A job is only handed to the pool when a worker is free, so the order of
    the list is the order of priority."""
    done, failed, running = {}, {}, {}
    waiting = list(jobs)
    with ProcessPoolExecutor(max_workers=workers) as pool:
        while waiting or running:
            for job in list(waiting):
                name, needs, make = job
                if len(running) >= workers:
                    break
                if any(need in failed for need in needs):
                    failed[name] = f"skipped because {', '.join(n for n in needs if n in failed)} failed"
                    waiting.remove(job)
                elif all(need in done for need in needs):
                    function, *args = make(done)
                    running[pool.submit(function, *args)] = name
                    waiting.remove(job)
            if not running:
                break
            finished, _ = wait(list(running), return_when=FIRST_COMPLETED)
            for future in finished:
                name = running.pop(future)
                # Any error of a run is reported with the others rather than
                # stopping the runs still going.
                try:
                    done[name] = future.result()
                except Exception as error:
                    failed[name] = f"{type(error).__name__}: {error}"
    return done, failed


# ============================================================================
# Parameters
# ============================================================================

def parameters(env, done, offset_sigma, noise_code):
    """Every array and figure of the model's Parameters, under its field names."""
    pulses, front, amp = done["pulses"], done["front"], done["amp"]
    return {
        "corner": env["SIGNOFF_CORNER"], "vdd": env["vdd"], "ui": UI, "dt": DT,
        "far_sub": front["far_sub"],
        "echo_sub": {code: pulses[f"echo_sub_{code}"] for code in (0, 32, 63)},
        "echo_quiet_sub": pulses["echo_quiet_sub"],
        "next_sub": front["nearside_sub"], "fext_sub": front["farside_sub"],
        "amp_freq": amp["freq"], "amp_h": dict(amp["response"]),
        "amp_dc_in": done["transfer"]["input"], "amp_dc_out": dict(done["transfer"]["output"]),
        "own_far": pulses["own_far"], "far_return": front["far_far"],
        "next_far": front["farside_far"], "fext_far": front["nearside_far"],
        "cks_delay": dict(zip(done["clock"]["codes"], done["clock"]["delay"])),
        "noise_rms": noise_at(done["noise"]["rms"], noise_code),
        "offset_sigma": offset_sigma,
        "vos_step": done["vos"]["step"],
        "jitter_rms": JITTER_RMS,
    }


def notes(env, done, offset_note, noise_code):
    corner = env["SIGNOFF_CORNER"]
    return " ".join([
        f"Extracted at {corner} by benches/model/model.py (schematic).",
        "Own pulses start at the rising edge of the 4 GHz phase that opens the bit's slot at",
        "tx_ser41; far-end and neighbour pulses start at the centre of their source's edge.",
        "far_sub, next_sub, fext_sub, far_return, next_far and fext_far come from the front",
        f"AC run, our driver holding din low and the replica code {SETTLE_CODE}, {LENGTH} UI long.",
        f"Echo pulses are {WINDOW} UI of the pulses run through lane_tx, far end quiet at mid",
        "level and terminated; the line's slow tail beyond that is not included.",
        "amp_h is the amp AC run, 16 copies, outp - outn over subp - subn.",
        "amp_dc_in and amp_dc_out are the transfer run, 16 copies, outp - outn against",
        "subp - subn at DC with the pad swept over the supply and the replica input at mid level.",
        f"cks_delay is the clock run; the lowest code's delay is reduced modulo 2 UI.",
        f"noise_rms is the noise run at pk {noise_code} (interpolated between pk",
        f"{', '.join(str(code) for code in NOISE_CODES)}), integrated to {NOISE_TOP / 1e9:g} GHz",
        "without the slicer's own filtering.",
        f"vos_step is the vos run at codes {', '.join(str(code) for code in VOS_CODES)}.",
        offset_note,
        f"jitter_rms is stated, {JITTER_RMS * 1e12:g} ps."])


def save_raw(path, fields, text, done):
    """Every extracted array in one .npz, with dictionaries flattened by key."""
    flat = {"notes": np.array(text)}
    for name, value in fields.items():
        if isinstance(value, dict):
            keys = sorted(value)
            flat[f"{name}_keys"] = np.array(keys)
            flat[name] = np.array([value[key] for key in keys])
        else:
            flat[name] = np.asarray(value)
    flat["own_pad"] = done["pulses"]["own_pad"]
    if "far_sub_tran" in done["pulses"]:
        flat["far_sub_tran"] = done["pulses"]["far_sub_tran"]
    np.savez(path, **flat)


# ============================================================================
# Training
# ============================================================================

CODE_NAMES  = {"seg": "seg", "rep": "rep", "pk": "pk", "dly": "dly", "vose": "vos_even",
               "voso": "vos_odd"}
RESET_CODES = {"seg": 0xFF, "rep": 32, "pk": 8, "dly": 64, "vose": 0, "voso": 0}
CODE_LIMITS = {"seg": (0, 255), "rep": (0, 63), "pk": (0, 15), "dly": (0, 127), "vose": (-63, 63),
               "voso": (-63, 63)}


def parse_codes(data):
    """Trained codes of our end from the training runner's JSON.

    A run that ended in a failure state may lack codes; our end then holds
    its register reset values, which the figures show."""
    if not isinstance(data, dict) or not isinstance(data.get("ours"), dict):
        raise BenchError("the codes JSON has no object 'ours'")
    ours = data["ours"]
    codes = ours.get("codes", {})
    if not isinstance(codes, dict):
        raise BenchError("the codes JSON's 'ours.codes' is not an object")
    failed = ours.get("state") != "mission" or ours.get("fail", 0) != 0
    found = {}
    for name, key in CODE_NAMES.items():
        if key in codes:
            value = codes[key]
            if isinstance(value, bool) or not isinstance(value, int):
                raise BenchError(f"code {key} is {value!r}, not an integer")
            found[name] = value
        elif failed:
            found[name] = RESET_CODES[name]
        else:
            raise BenchError(f"the codes JSON lacks {key} although training ended in mission")
    for name, (low, high) in CODE_LIMITS.items():
        if not low <= found[name] <= high:
            raise BenchError(f"code {CODE_NAMES[name]} = {found[name]} is outside {low}..{high}")
    found["ok"] = 0 if failed else 1
    found["fail"] = ours.get("fail", 0)
    return found


def train(params_path, folder, codes_path, phase_ui=0.0):
    """Codes of our end from the training runner, or from a file standing in for it."""
    runner = ROOT / "tb" / "train.py"
    out = Path(folder) / "codes.json"
    if codes_path:
        out = Path(codes_path)
    elif runner.is_file():
        done = subprocess.run([sys.executable, str(runner), "--params", str(params_path),
                               "--out", str(out), "--phase-ui", f"{phase_ui:.4f}",
                               "--trace", str(Path(folder) / "trace.json")],
                              cwd=ROOT, capture_output=True, text=True)
        (Path(folder) / "train.log").write_text(done.stdout + done.stderr)
        if done.returncode != 0:
            raise BenchError(f"the training runner exited {done.returncode}; see {folder}/train.log")
    else:
        raise BenchError("no training runner (tb/train.py) and no --codes file to stand in for it")
    if not out.is_file():
        raise BenchError(f"no codes file at {out}")
    try:
        data = json.loads(out.read_text())
    except json.JSONDecodeError as error:
        raise BenchError(f"the codes file {out} is not JSON: {error}") from error
    return parse_codes(data)


# ============================================================================
# Figures
# ============================================================================

def block_figures(done):
    figures = []
    pulses, front = done.get("pulses"), done.get("front")
    if front:
        figures.append(("sub_gain", front["sub_gain"]))
        figures.append(("far_main_mv", 1e3 * np.max(front["far_sub"])))
        figures.append(("far_return_peak_mv", 1e3 * np.max(np.abs(front["far_far"]))))
        figures.append(("next_sub_pp_mv", 1e3 * np.ptp(front["nearside_sub"])))
        figures.append(("fext_sub_pp_mv", 1e3 * np.ptp(front["farside_sub"])))
    if pulses:
        if front and "far_sub_tran" in pulses:
            window = slice(0, WINDOW * 32)
            error = np.max(np.abs(pulses["far_sub_tran"][window] - front["far_sub"][window]))
            figures.append(("far_ac_error_pct", 100 * error / np.max(front["far_sub"])))
        figures.append(("own_far_main_mv", 1e3 * np.max(pulses["own_far"])))
        figures.append(("own_pad_main_mv", 1e3 * np.max(pulses["own_pad"])))
        for code in (0, 32, 63):
            figures.append((f"echo_pp_mv_rep{code}", 1e3 * np.ptp(pulses[f"echo_sub_{code}"])))
        figures.append(("echo_pp_mv_quiet", 1e3 * np.ptp(pulses["echo_quiet_sub"])))
    if "clock" in done:
        clock = done["clock"]
        for code, delay in zip(clock["codes"], clock["delay"]):
            figures.append((f"cks_delay_ps_dly{code}", delay * 1e12))
        figures.append(("cksb_error_ps", 1e12 * max(clock["cksb_error"], key=abs)))
    if "noise" in done:
        for code, value in done["noise"]["rms"].items():
            figures.append((f"noise_mv_pk{code}", value * 1e3))
    if "vos" in done:
        figures.append(("vos_step_mv", done["vos"]["step"] * 1e3))
        for code, value in done["vos"]["thresholds"].items():
            figures.append((f"vos_threshold_mv_{'n' if code < 0 else 'p'}{abs(code)}", value * 1e3))
    return figures


def cpu_figures(done, wall):
    figures = [(f"cpu_s_{name}", result["cpu"]) for name, result in done.items()]
    figures.append(("cpu_s_total", sum(result["cpu"] for result in done.values())))
    figures.append(("wall_s", wall))
    return figures


def worst_phase(model, params):
    """Phase of our data against the far end's where the smaller eye of the
    two directions is smallest, at the codes the oracles give at phase 0,
    with the worst-case eye of both directions at every phase."""
    start = model.Codes()
    dly = model.eye_centre_dly(params, start)
    if dly is None:
        return 0.0, start, []
    codes = model.Codes(dly=dly)
    codes = model.Codes(dly=dly, rep=model.least_echo_rep(params, codes))
    codes = model.Codes(dly=dly, rep=codes.rep, pk=model.tallest_eye_pk(params, codes))
    table = []
    for phase in np.arange(PHASES) / PHASES:
        table.append({"phase_ui": float(phase),
                      "ours_mv": 1e3 * model.worst_eye_v(params, codes, phase),
                      "far_mv": 1e3 * model.far_eye(params, codes, phase)["height_v"]})
    worst = min(table, key=lambda row: min(row["ours_mv"], row["far_mv"]))
    return worst["phase_ui"], codes, table


def phase_figures(table, codes, path):
    """Both eyes at the worst phase and each at its own worst phase, with the
    sweep written out as JSON. With no far eye at phase 0 the table is empty
    and the bench goes on at phase 0, so that training shows the failure."""
    record = {"eye": "worst-case eye height, model, at the codes below",
              "codes": dataclasses.asdict(codes), "phases": table}
    Path(path).write_text(json.dumps(record, indent=1) + "\n")
    if not table:
        return []
    worst = min(table, key=lambda row: min(row["ours_mv"], row["far_mv"]))
    ours = min(table, key=lambda row: row["ours_mv"])
    far = min(table, key=lambda row: row["far_mv"])
    return [("sweep_eye_mv", worst["ours_mv"]),
            ("sweep_far_eye_mv", worst["far_mv"]),
            ("sweep_eye_worst_mv", ours["ours_mv"]),
            ("sweep_eye_worst_phase_ui", ours["phase_ui"]),
            ("sweep_far_eye_worst_mv", far["far_mv"]),
            ("sweep_far_eye_worst_phase_ui", far["phase_ui"])]


def model_figures(fields, text, folder, codes_path, noise):
    """Training on the model, then the amplifier rows and the model's eye at the codes."""
    try:
        from fesduplex import model
    except ImportError as error:
        raise BenchError("the model (fesduplex/model.py) is not there, so training and the "
                         "statistical eye cannot run") from error
    path = Path(folder) / "params.npz"
    try:
        params = model.Parameters(**fields, notes=text)
        params.save(path)
        swept = time.process_time()
        phase, sweep_codes, table = worst_phase(model, params)
        sweep = phase_figures(table, sweep_codes, Path(folder) / "phase_sweep.json")
        sweep_cost = [("cpu_s_phase_sweep", time.process_time() - swept)]
        started, before = time.monotonic(), children_cpu()
        codes = train(path, folder, codes_path, phase)
        cost = sweep_cost + [("cpu_s_training", children_cpu() - before),
                             ("wall_s_training", time.monotonic() - started)]

        # The eye uses the noise at the trained peaking code
        fields = dict(fields, noise_rms=noise_at(noise, codes["pk"]))
        params = model.Parameters(**fields, notes=text.replace(f"at pk {PK_MIDDLE} (",
                                                               f"at pk {codes['pk']} ("))
        params.save(path)
        chosen = model.Codes(rep=codes["rep"], pk=codes["pk"], dly=codes["dly"],
                             vos_even=codes["vose"], vos_odd=codes["voso"])
        eye = model.stat_eye(params, chosen, phase)
        split = model.echo_split(params, chosen)
        far = model.far_eye(params, chosen, phase)
    except model.ModelError as error:
        raise BenchError(f"the model rejected the extraction: {error}") from error
    figures = [("stat_eye_mv", eye["height_v"] * 1e3),
               ("stat_eye_width_ui", eye["width_ui"]),
               ("far_eye_model_mv", far["height_v"] * 1e3),
               ("phase_ui", phase)] + sweep + [
               ("echo_main_pct", split["main_pct"]),
               ("echo_reflection_pct", split["reflection_pct"]),
               ("echo_tail_pct", split["tail_pct"]),
               ("echo_total_pct", split["total_pct"]),
               ("noise_rms_mv", fields["noise_rms"] * 1e3)]
    return codes, figures, cost, (model, params, chosen, phase)


# ============================================================================
# Transistor lane at the trained codes
# ============================================================================

def lane_model_eye(lane, model, params, codes, decks):
    """The model's noiseless eye at our slicer on the lane decks' own bits.

    Each deck's far, own and neighbour streams go through the model at the
    deck's phase, and the eye is read on exactly the far bits that the
    lane's slicer eye covers, around the model's sampling instants. The
    decks are folded onto one UI as the lane folds outp - outn."""
    # cks_delay counts from the far bit whose forwarded-clock edge makes the
    # cks edge, several bits before the one it decides at a long delay, and
    # model_eye looks for the decided bit only 4 bits either side. The clock
    # table moves by whole bits onto the far pulse's peak first.
    peak = np.argmax(model.slicer_pulse(params, codes.pk, "far")) * params.dt
    ahead = round((params.sample_time(codes.dly) - peak) / UI)
    params = dataclasses.replace(params, cks_delay={code: delay - ahead * UI
                                                    for code, delay in params.cks_delay.items()})
    sample = params.sample_time(codes.dly)

    records = []
    for deck in decks:
        streams = lane.model_streams(deck)
        first, count = deck["eye_bits"]

        # The instants move by the model's lag so that they read the same bits
        lag = model.model_eye(params, codes, first_bit=first, count=count, **streams)["lag"]
        if first + lag < 0:
            raise BenchError(f"the {deck['name']} deck's eye starts {-lag} bits too early for the model")
        found = model.model_eye(params, codes, first_bit=first + lag, count=count, **streams)
        if found["lag"] != lag:
            raise BenchError(f"the model's lag in the {deck['name']} deck moves from {lag} to "
                             f"{found['lag']} with the window")
        time_axis, wave = model.eye_waveform(params, codes, **streams)
        records.append((time_axis, wave, (first + lag) * UI + sample - UI / 2,
                        streams["far_bits"][first:first + count]))
    return measure.eye_union(records, UI)


def lane_figures(env, folder, done, codes, handles, workers):
    """The transistor lane at the trained codes and phase, and the model's
    eye on the same bits beside it."""
    model, params, chosen, phase = handles
    lane = extract.load_script(ROOT / "benches" / "lane" / "lane.py", "lane_bench")
    started = time.monotonic()
    trained = {name: codes[name] for name in ("seg", "rep", "pk", "dly", "vose", "voso")}
    rows, decks = lane.run_decks(env, trained, Path(folder) / "lane", min(workers, 2),
                                 sub_gain=done["front"]["sub_gain"], phase_ui=phase,
                                 start=done["settle"]["state"])
    transistor = dict(rows)["eye_height_mv"]
    eye = lane_model_eye(lane, model, params, chosen, decks)
    if transistor == 0:
        raise BenchError("the transistor eye height is exactly zero, so the model error has no scale")
    return rows + [("eye_height_model_mv", eye["height"] * 1e3),
                   ("eye_width_model_ui", eye["width_ui"]),
                   ("model_error_pct", 100 * abs(eye["height"] * 1e3 - transistor) / abs(transistor)),
                   ("wall_s_lane", time.monotonic() - started)]


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def print_figures(figures):
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    sys.stdout.flush()


# ============================================================================
# Main
# ============================================================================

# Slicer offset sigma at tt, from the mismatch loop at the typical corner. The
# other corners use it as it stands, because the loop runs only at tt.
OFFSET_SIGMA_TT = 21.9641e-3 / 3
OFFSET_RUN      = "model bench at tt on commit 3e0b729, 20 seeds, 3 sigma 21.96 mV"


def main():
    parser = argparse.ArgumentParser(description="Block extraction, training and model figures")
    parser.add_argument("--codes", help="trained codes as JSON, standing in for the training runner")
    parser.add_argument("--workers", type=int, default=2, help="simulations at once (1 to 4)")
    parser.add_argument("--offset-sigma-mv", type=float,
                        help="slicer offset sigma to use instead of the mismatch loop")
    parser.add_argument("--far-transient", action="store_true",
                        help="also run the far-end pulse in transient, to check the AC one")
    parser.add_argument("--lane", action="store_true",
                        help="go on to the transistor lane at the trained codes and compare "
                             "the model's eye with it")
    args = parser.parse_args()
    if not 1 <= args.workers <= 4:
        raise BenchError("--workers must be 1 to 4")
    started = time.monotonic()
    env = extract.environment()
    corner = env["SIGNOFF_CORNER"]
    folder = Path(env["SIGNOFF_DIR"]).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    width = extract.code_width(extract.ports(Path(env["SIGNOFF_NETLIST"]).read_text(), "rx_clkdly"),
                               "dly")

    # Block simulations
    jobs = plan_jobs(env, folder, corner if args.offset_sigma_mv is None else "", width,
                     args.far_transient)
    done, failed = run_jobs(jobs, args.workers)
    figures = block_figures(done)
    cost = [("wall_s_blocks", time.monotonic() - started)]

    # Slicer offset
    if "mismatch" in done:
        offset_sigma = done["mismatch"]["sigma"]
        offset_note = "offset_sigma is the mismatch loop at tt, 20 seeds."
        figures.append(("offset_3sigma_mv", done["mismatch"]["three_sigma_mv"]))
    elif args.offset_sigma_mv is not None:
        offset_sigma = args.offset_sigma_mv * 1e-3
        offset_note = "offset_sigma was given on the command line, not measured."
    elif corner != TT_CORNER and OFFSET_SIGMA_TT is not None:
        offset_sigma = OFFSET_SIGMA_TT
        offset_note = f"offset_sigma is the tt figure of the mismatch loop ({OFFSET_RUN})."
    else:
        offset_sigma = None
        failed.setdefault("mismatch", "no slicer offset: the mismatch loop did not run")

    if failed:
        print_figures(figures + cost + cpu_figures(done, time.monotonic() - started))
        for name, why in failed.items():
            print(f"model bench: {name} run failed: {why}", file=sys.stderr)
        return 1

    # Parameters at the middle pk code, for training
    fields = parameters(env, done, offset_sigma, PK_MIDDLE)
    text = notes(env, done, offset_note, PK_MIDDLE)
    save_raw(folder / "extract.npz", fields, text, done)

    # Training and the model
    try:
        codes, model_rows, training, handles = model_figures(fields, text, folder, args.codes,
                                                             done["noise"]["rms"])
    except BenchError as error:
        print_figures(figures + cost + cpu_figures(done, time.monotonic() - started))
        print(f"model bench: {error}", file=sys.stderr)
        return 1
    amp = done["amp"]
    rows = amp_figures(amp["freq"], amp["response"][codes["pk"]])
    figures += [("amp_gain_db", rows["gain_db"]), ("amp_bw_ghz", rows["bw_ghz"]),
                ("amp_gd_ripple_ps", rows["ripple_ps"])] + model_rows
    figures += [("training_ok", codes["ok"]), ("training_fail", codes["fail"]),
                ("code_seg", codes["seg"]), ("code_rep", codes["rep"]), ("code_pk", codes["pk"]),
                ("code_dly", codes["dly"]), ("code_vose", codes["vose"]), ("code_voso", codes["voso"])]
    cost += training

    # Transistor lane, also when training failed, so that its rows show the cause
    if args.lane:
        print_figures(figures)
        figures = []
        try:
            figures = lane_figures(env, folder, done, codes, handles, args.workers)
        except Exception as error:
            print_figures(cost + cpu_figures(done, time.monotonic() - started))
            print(f"model bench: the transistor lane failed: {type(error).__name__}: {error}",
                  file=sys.stderr)
            return 1
    print_figures(figures + cost + cpu_figures(done, time.monotonic() - started))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, extract.ExtractError, ngspice.SimulationError, ValueError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
