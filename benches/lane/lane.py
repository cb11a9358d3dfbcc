#!/usr/bin/env python3
# ============================================================================
# lane.py  PRBS7 both ways through the channel at one corner
# ============================================================================

import argparse
import json
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from fesduplex import extract, measure, ngspice  # noqa: E402
from fesduplex.extract import RAMP, T0, UI, WORD_LAUNCH, ExtractError  # noqa: E402
from fesduplex.extract import behavioural_clock, behavioural_text, clock_points  # noqa: E402
from fesduplex.extract import code_nets, crossings, pwl, pwl_text  # noqa: E402

# ============================================================================
# Fixed codes
# ============================================================================
# The command line runs with these unless --codes is given. They come from
# block runs at tt (datasheet, section on fixed codes).

# dly 73 puts cks rising 199.9 ps after the forwarded clock's pad crossing
# at tt, which is the data centre at the pad plus 3 UI and about 12 ps for
# the data path and the slicer aperture, as code 15 did on the six-bit line.
CODES = {
    "seg":  0xFF,
    "rep":  32,
    "pk":   6,
    "dly":  73,
    "vose": 0,
    "voso": 0,
}

# ============================================================================
# Timing
# ============================================================================

FAR_OFFSET     = 23e-12         # far-end bit edges after T0, unless a phase is given
NEIGHBOUR_SKEW = 7e-12          # neighbours' bit edges after the far end's
RCLK_SAMPLE    = 0.0            # rx_d changes after rclk rises and is read on its fall
MAX_STEP       = 2e-12          # echo within 0.5%, eye and pad edges as at 1 ps, 30% less CPU
LINE_DELAY     = 20e-12         # pad to far pad

# Deck plan, in UI
ECHO_FROM      = 12             # echo window opens this long after T0
ECHO_BITS      = 40             # echo window, far end and neighbours quiet
ECHO_GUARD     = 4              # quiet after the echo window
LEAD_BITS      = 8              # far bits after the far end starts that are not compared
START_BITS     = 20             # far bits of the duplex deck that fall in its start-up
TX_LATENCY     = 14             # own bit j is at the pad about T0 + (j + TX_LATENCY) UI
TAIL_BITS      = 20             # after the last compared far bit, for the receive pipeline
MARGIN_BITS    = 4              # sampled on each side of a compare window
SEEDS          = {"own": 0x7F, "far": 0x35, "next_near": 0x4B, "next_far": 0x19,
                  "prev_near": 0x62, "prev_far": 0x0D}


class BenchError(Exception):
    pass


# ============================================================================
# Lane ports and codes
# ============================================================================

def lane_ports(path=ROOT / "spice" / "lane.sp"):
    """Port names of the lane subcircuit, in order."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"missing {path}")
    try:
        return extract.ports(path.read_text(), "lane")
    except ExtractError as error:
        raise BenchError(f"{path} holds no .subckt lane") from error


def code_widths(ports):
    """Bits of each code, counted from the lane's ports."""
    try:
        return {code: extract.code_width(ports, code) for code in CODES}
    except ExtractError as error:
        raise BenchError(f"the lane's code ports: {error}") from error


def check_codes(codes, widths):
    """The codes as plain integers, each inside the range its ports allow."""
    if not isinstance(codes, dict):
        raise BenchError(f"codes must be a dict of {', '.join(CODES)}, got {type(codes).__name__}")
    missing = sorted(set(CODES) - set(codes))
    unknown = sorted(set(codes) - set(CODES))
    if missing or unknown:
        raise BenchError(f"codes missing {missing or 'none'}, unknown {unknown or 'none'}")
    checked = {}
    for name, value in codes.items():
        if isinstance(value, bool) or not isinstance(value, (int, np.integer)):
            raise BenchError(f"code {name} must be an integer, got {value!r}")
        top = (1 << widths[name]) - 1
        low = -top if name in ("vose", "voso") else 0
        if not low <= value <= top:
            raise BenchError(f"code {name} = {value} is outside {low}..{top}")
        checked[name] = int(value)
    return checked


def lane_instance(ports, codes, widths):
    """The Xlane line, with each port tied by name to its bench net or code level."""
    nets = {}
    for code in ("seg", "rep", "pk", "dly"):
        for index, net in enumerate(code_nets(codes[code], widths[code])):
            nets[f"{code}{index}"] = net
    for code, sign in (("vose", "vsigne"), ("voso", "vsigno")):
        for index, net in enumerate(code_nets(abs(codes[code]), widths[code])):
            nets[f"{code}{index}"] = net
        nets[sign] = "vdd" if codes[code] < 0 else "0"
    for port in ports:
        if re.fullmatch(r"(d|rxd)\d|ck2b?|p(0|90|180|270)|pad|ckp|ckn|iref|rclk|vdd", port):
            nets.setdefault(port, port)
    nets.update(quiet="0", rquiet="0", vss="0")
    unknown = [port for port in ports if port not in nets]
    if unknown:
        raise BenchError(f"the lane has ports the bench does not drive: {' '.join(unknown)}")
    return "Xlane " + " ".join(nets[port] for port in ports) + " lane\n"


# ============================================================================
# Sources and their phase
# ============================================================================

# The TX pins that the bench drives from its own sources. The forwarded
# clock's sources are the far end's and are left out of the energy.
TX_SOURCES = ([(f"Bd{index}", f"d{index}_s") for index in range(8)]
              + [("Bck2", "ck2_s"), ("Bck2b", "ck2b_s")]
              + [(f"B{phase}", f"{phase}_s") for phase in ("p0", "p90", "p180", "p270")])

# The deck's word w changes WORD_LAUNCH after ck2 rises and is captured on
# the next ck2 edge, one word later than extract.tx_slot counts, so our bit
# i leaves in slot i + WORD_SLOTS. Word 0 is on the pins from the start and
# leaves twice, in slots 0 to 7 and 8 to 15.
WORD_SLOTS = 8


def own_launch(index):
    """Launch of our bit index: the edge of the 4 GHz phase that opens its slot."""
    return extract.tx_slot(index + WORD_SLOTS)


def far_offset(phase_ui):
    """Delay of the far end's bit edges after T0 that puts our bits phase_ui
    after the far end's, on the model's references (our bit from its slot
    edge, the far bit from the centre of its source's edge)."""
    if not -1.0 <= phase_ui <= 1.0:
        raise BenchError(f"phase {phase_ui} UI is outside -1..1")
    grid = (own_launch(0) - T0) / UI
    return float((grid - phase_ui) % 1.0) * UI


def model_phase(offset):
    """Phase of our bits after the far end's, in UI from 0 to 1, for a far offset."""
    return float(((own_launch(0) - T0 - offset) / UI) % 1.0)


def model_streams(plan):
    """A deck's streams on the model's time axis, which starts at the launch
    of the far end's first bit: the far bits as they are, our bits as the
    serialiser sends them behind quiet bits up to the first slot, with the
    phase left over, and the neighbours launched with their skew."""
    lead = (extract.tx_slot(0) - plan["far_start"]) / UI
    quiet = int(np.floor(lead + 1e-9))
    if quiet < 0:
        raise BenchError("the far end starts after our first slot")
    sent = np.concatenate([plan["own"][:WORD_SLOTS], plan["own"]])
    return {"own_bits": np.concatenate([np.full(quiet, 0.5), sent]),
            "far_bits": plan["far"],
            "neighbour_bits": dict(plan["neighbours"]),
            "phase_ui": max(lead - quiet, 0.0),
            "neighbour_launch_ui": {name: NEIGHBOUR_SKEW / UI for name in plan["neighbours"]}}


# ============================================================================
# Deck plans
# ============================================================================

def prbs_from(count, seed, position):
    """count bits of the PRBS7 of seed, starting at a position of its period."""
    position %= measure.PRBS7_PERIOD
    return measure.prbs7(count + position, seed)[position:]


def plans(split=None, offset=FAR_OFFSET):
    """The two decks of one corner, with the far end's bit edges offset after T0.

    The echo deck keeps the far end and the neighbours quiet through the
    echo window and then turns them on, with every stream starting at the
    head of its PRBS7 period. The duplex deck runs both directions from the
    start. Each deck compares its own share of the 127 PRBS7 positions in
    each direction, the duplex deck taking up where the echo deck stops, and
    the shares are sized so that the two decks simulate the same time."""
    period = measure.PRBS7_PERIOD
    quiet = ECHO_FROM + ECHO_BITS + ECHO_GUARD
    if split is None:
        split = (period - (quiet + LEAD_BITS - START_BITS)) // 2
    if not 0 < split < period:
        raise BenchError(f"the echo deck's share {split} must lie inside 1..{period - 1}")
    far_start = T0 + offset
    decks = []
    rx_position = own_position = None
    for name, quiet_bits, first, count in (("echo", quiet, LEAD_BITS, split),
                                           ("duplex", 0, START_BITS, period - split)):
        far_bits = first + count + TAIL_BITS
        total_bits = quiet_bits + far_bits
        window_at = far_start + (quiet_bits + first) * UI

        # Own bits start at the pad TX_LATENCY UI after T0, so the duplex
        # deck's own window opens later than its far window
        own_first = max(int(round((window_at - T0) / UI)) - TX_LATENCY, LEAD_BITS)
        if rx_position is None:
            rx_position, own_position = first, own_first
        own_count = int(np.ceil(total_bits / 8 + 2)) * 8
        own = prbs_from(own_count, SEEDS["own"], own_position - own_first)
        far_prbs = prbs_from(far_bits, SEEDS["far"], rx_position - first)
        neighbours = {}
        for neighbour in ("next_near", "next_far", "prev_near", "prev_far"):
            bits = prbs_from(far_bits, SEEDS[neighbour], rx_position - first)
            neighbours[neighbour] = np.concatenate([np.full(quiet_bits, 0.5), bits])
        decks.append({
            "name": name,
            "own": own,
            "far_prbs": far_prbs,
            "far": np.concatenate([np.full(quiet_bits, 0.5), far_prbs]),
            "quiet_bits": quiet_bits,
            "far_start": far_start,
            "neighbours": neighbours,
            "rx_window": (first, count),
            "far_window": (own_first, count),
            "rx_positions": (rx_position % period, count),
            "far_positions": (own_position % period, count),
            "duplex_at": far_start + quiet_bits * UI,
            "window_at": window_at,
            "far_from": far_start + (own_first + TX_LATENCY - MARGIN_BITS) * UI,
            "echo": (T0 + ECHO_FROM * UI, ECHO_BITS) if quiet_bits else None,
            "tstop": far_start + total_bits * UI,
        })
        rx_position += count
        own_position += count
    return decks


def positions(window):
    """PRBS7 positions of a (first, count) window, wrapping at the period."""
    first, count = window
    return [(first + index) % measure.PRBS7_PERIOD for index in range(count)]


# ============================================================================
# Deck
# ============================================================================

def deck(env, plan, codes, start, ports=None):
    vdd = float(env["SIGNOFF_VDD"])
    vmid = vdd / 2
    ports = ports or lane_ports()
    widths = code_widths(ports)
    codes = check_codes(codes, widths)
    text = [f"fesduplex lane at {env['SIGNOFF_CORNER']}, {plan['name']} deck\n",
            f".include {env['SIGNOFF_HEADER']}\n",
            f".include {env['SIGNOFF_NETLIST']}\n"]
    for name in ("spice/lane_tx.sp", "spice/lane_rx.sp", "spice/lane.sp",
                 "benches/models/channel.sp", "benches/models/farend.sp"):
        path = ROOT / name
        if not path.is_file():
            raise BenchError(f"missing {path}")
        text.append(f".include {path}\n")

    # Supplies
    # The operating point of the whole slice does not converge, so the run
    # starts with the supplies ramped and the front end's nodes preset.
    text.append(f"Vdd vdd 0 pwl(0 0 {RAMP:.3e} {vdd})\nVmid vmid 0 pwl(0 0 {RAMP:.3e} {vmid})\n"
                "Iref vdd iref 20u\n")

    # Bench sources other than the far data are B sources of time, which set
    # no breakpoints (extract.behavioural_text). The far data keep theirs,
    # because with none the slicer eye at tt came out 4.2 mV low. A second
    # source with breakpoints is avoided, because corners of two sources a
    # femtosecond apart cost a run of tiny steps at every edge.
    end = plan["tstop"]

    # TX words, d0 first in time
    words = plan["own"].reshape(-1, 8)
    for lane_bit in range(8):
        points = pwl(words[:, lane_bit], T0 + WORD_LAUNCH, 0.0, vdd, step=8 * UI)
        text.append(behavioural_text(f"Bd{lane_bit}", f"d{lane_bit}_s", "0", points, end))
        text.append(f"Rd{lane_bit} d{lane_bit}_s d{lane_bit} 50\n")

    # TX clocks
    text.append(behavioural_clock("Bck2", "ck2", 8 * UI, T0, vdd, end))
    text.append(behavioural_clock("Bck2b", "ck2b", 8 * UI, T0 + 4 * UI, vdd, end))
    for index, phase in enumerate(("p0", "p90", "p180", "p270")):
        text.append(behavioural_clock(f"B{phase}", phase, 4 * UI, T0 + index * UI, vdd, end))

    # Slice
    text.append(lane_instance(ports, codes, widths))

    # Channel and pads
    text.append("Xdata next_near pad prev_near next_far farpad prev_far 0 channel_data\n")
    text.append("Xclock ckp ckn farckp farckn 0 channel_clock\n")
    for node in ("pad", "farpad", "next_near", "next_far", "prev_near", "prev_far",
                 "ckp", "ckn", "farckp", "farckn"):
        text.append(f"Xpad_{node} {node} 0 pad_esd\n")

    # Far end
    far_start = plan["far_start"]
    text.append(pwl_text("Vfar", "farsrc", "0", pwl(plan["far"], far_start, 0.0, vdd)))
    text.append("Xfartx farsrc farpad vmid 0 farend_tx\n")
    text.append("Xfarrep farsrc farrep vmid 0 farend_replica\n")

    # Forwarded clock, a quarter period after the far data
    clock_at = far_start + UI / 2
    for name, node, at in (("Bfckp", "farclkp", clock_at), ("Bfckn", "farclkn", clock_at + UI)):
        text.append(behavioural_text(name, node, "0", clock_points(2 * UI, at, 0.0, vdd, end), end))
    text.append("Xfarclk farclkp farclkn farckp farckn 0 farend_clock\n")

    # Neighbours at both ends
    for name, bits in plan["neighbours"].items():
        text.append(behavioural_text(f"B{name}", f"{name}_src", "0",
                                     pwl(bits, far_start + NEIGHBOUR_SKEW, 0.0, vdd), end))
        text.append(f"X{name}tx {name}_src {name} vmid 0 farend_tx\n")

    # Start state of the slow front-end nodes
    text.append(extract.state_lines(start))

    # Transient
    saves = (["v(pad)", "v(xlane.rep)", "v(farpad)", "v(farrep)", "v(rclk)",
              "v(xlane.xrx.subp)", "v(xlane.xrx.subn)", "v(xlane.xrx.outp)", "v(xlane.xrx.outn)",
              "v(xlane.xrx.cks)", "v(xlane.xrx.cksb)", "i(vdd)"]
             + [f"v(rxd{index})" for index in range(8)]
             + [f"v({node})" for _, node in TX_SOURCES]
             + [f"i({source.lower()})" for source, _ in TX_SOURCES])
    # Keeping only the written vectors takes a deck from 470 to 790 MB down to 120 MB
    text.append(".save " + " ".join(saves) + "\n")
    text.append(".options klu\n")
    text.append(f".tran 0.5p {plan['tstop']:.4e} 0 {MAX_STEP:.3e} uic\n")
    text.append(".control\nset wr_singlescale\nset wr_vecnames\noption numdgt=7\nrun\n"
                "rusage traniter tranpoints\n")
    # quit keeps batch mode from running the transient a second time
    text.append("wrdata lane.txt " + " ".join(saves) + "\nquit\n.endc\n.end\n")
    return "".join(text), saves


# ============================================================================
# Start state and subtractor gain
# ============================================================================
# Both come from the model bench's runs, which the model bench hands over
# when it goes on to the lane. On its own the lane runs them itself.

def settle_run(env, folder):
    return extract.front_state(dict(env, vdd=float(env["SIGNOFF_VDD"])), folder)


def gain_run(env, folder):
    bench = extract.load_script(ROOT / "benches" / "model" / "model.py", "model_bench")
    found = bench.job_front(dict(env, vdd=float(env["SIGNOFF_VDD"])), folder)
    return found["sub_gain"], found["cpu"]


# ============================================================================
# Waveform analysis
# ============================================================================

def recover(time, wave, threshold, sent, first, count, phases=np.arange(32) / 32, least=127):
    """Sample a serial waveform on a UI grid, find the phase and lag that fit the sent bits.

    Returns the compare result (with the received bits under "received"),
    the eye over the aligned bits, the time of the eye's first bit and the
    sent bits that the eye was folded with."""
    best = None
    for phase in phases:
        instants = first + (np.arange(count) + phase) * UI
        bits = measure.sample(time, wave, instants, threshold)
        try:
            found = measure.compare(sent, bits, min_bits=least)
        except ValueError:
            continue
        if best is None or found["errors"] < best[1]["errors"]:
            best = (phase, dict(found, received=bits, phase=float(phase)))
    if best is None:
        raise BenchError("no phase gave enough bits to compare")
    phase, found = best
    known = np.array([sent[k + found["lag"]] for k in range(count)
                      if 0 <= k + found["lag"] < len(sent)])
    offset = max(0, -found["lag"])
    shape = measure.eye(time, wave - threshold, UI, first + offset * UI, known)
    return found, shape, first + offset * UI, known


def window_errors(sent, received, lag, first, count, margin=MARGIN_BITS):
    """Errors and bits over sent[first:first + count], with received[k] read
    against sent[k + lag], and the errors in margin bits on either side."""
    sent = np.asarray(sent)
    received = np.asarray(received)
    index = np.arange(received.size) + lag
    aligned = (index >= 0) & (index < sent.size)
    inside = aligned & (index >= first) & (index < first + count)
    beside = aligned & ~inside & (index >= first - margin) & (index < first + count + margin)
    wrong = np.zeros(received.size, dtype=bool)
    wrong[aligned] = received[aligned] != sent[index[aligned]]
    return {"errors": int(np.count_nonzero(wrong & inside)),
            "bits": int(np.count_nonzero(inside)),
            "beside": int(np.count_nonzero(wrong & beside))}


def grid_fit(instants):
    """Least-squares uniform grid through the sampling instants."""
    index = np.round((instants - instants[0]) / UI)
    slope, origin = np.polyfit(index, instants, 1)
    return origin, slope


def pad_figures(time, wave, window, own, vdd):
    """Figures measured on our own pad and replica while the far end is quiet."""
    first, bits = window
    pad_found, pad_eye, pad_first, pad_known = recover(time, wave["v(pad)"], vdd / 2, own, first,
                                                       bits, least=bits - 8)
    centres = pad_first + (np.arange(len(pad_known)) + pad_eye["best_phase_ui"]) * UI
    pad_values = np.interp(centres, time, wave["v(pad)"])
    swing = pad_values[pad_known == 1].mean() - pad_values[pad_known == 0].mean()

    # Replica skew against the driver
    inside = (time > first) & (time < first + bits * UI)
    skews = []
    for rising in (True, False):
        pad_edges = crossings(time[inside], wave["v(pad)"][inside], vdd / 2, rising)
        rep_edges = crossings(time[inside], wave["v(xlane.rep)"][inside], vdd / 2, not rising)
        if len(pad_edges) == 0 or len(rep_edges) == 0:
            raise BenchError("no edges at the pad or the replica in the echo window")
        nearest = np.array([rep_edges[np.argmin(abs(rep_edges - edge))] - edge for edge in pad_edges])
        skews.append(float(np.median(nearest)))

    # Own edge shape on edges between runs of two bits or more. Bit k was
    # sampled without error at pad_first + (k + phase) UI, so a VDD/2 crossing
    # between two sampling instants belongs to the boundary before the later bit.
    # The level one UI after the crossing is the settled one. A later point
    # would take in the line's resistive tail, which belongs to the echo, and
    # at ss_hot the next edge of a two-bit run starts 1.4 UI after this one.
    shapes = {True: [], False: []}
    found = [(float(edge), rising) for rising in (True, False)
             for edge in crossings(time[inside], wave["v(pad)"][inside], vdd / 2, rising)]
    for edge, rising in found:
        boundary = int(np.ceil((edge - pad_first) / UI - pad_found["phase"]))
        if not 2 <= boundary <= len(pad_known) - 2:
            continue
        if bool(pad_known[boundary]) != rising or pad_known[boundary - 1] == pad_known[boundary]:
            raise BenchError(f"the pad crossing at {edge:.4e} s does not match our bits")
        if pad_known[boundary - 2] != pad_known[boundary - 1] or pad_known[boundary + 1] != pad_known[boundary]:
            continue
        try:
            shapes[rising].append(measure.edge_timing(time, wave["v(pad)"], edge - UI / 2,
                                                      edge + UI, rising))
        except ValueError as error:
            raise BenchError(f"pad edge at {edge:.4e} s: {error}") from error
    if not shapes[True] or not shapes[False]:
        raise BenchError("the echo window holds no isolated pad edge of one polarity")
    return {"pad_swing": swing, "replica_skew": max(skews, key=abs),
            "pad_edge": max(float(np.median([shape["t20_80"] for shape in shapes[rising]]))
                            for rising in (True, False)),
            "pad_settle": max(shape["settle"] for rising in (True, False) for shape in shapes[rising])}


def analyse(wave, plan, vdd):
    """Raw results of one deck, to be joined with the other deck's."""
    time = wave["time"]
    if time[-1] < 0.98 * plan["tstop"]:
        raise BenchError(f"the {plan['name']} deck stopped at {time[-1]:.3e} s of {plan['tstop']:.3e} s")
    result = {"name": plan["name"]}
    duplex_at = plan["duplex_at"]

    # Echo window, far end quiet
    if plan["echo"]:
        first, bits = plan["echo"]
        sub = wave["v(xlane.xrx.subp)"] - wave["v(xlane.xrx.subn)"]
        result["residual"] = measure.peak_to_peak(time, sub, first, first + bits * UI)
        inside = (time >= first) & (time <= first + bits * UI)
        common = (wave["v(xlane.xrx.subp)"] + wave["v(xlane.xrx.subn)"]) / 2
        result["sub_cm"] = float(np.mean(common[inside]))
        result.update(pad_figures(time, wave, plan["echo"], plan["own"], vdd))

    # Far end receives our data
    own_first, count = plan["far_window"]
    far_diff = wave["v(farpad)"] - wave["v(farrep)"]
    sampled = int((time[-1] - plan["far_from"]) / UI) - 2
    far_found, far_eye, far_at, far_known = recover(time, far_diff, 0.0, plan["own"],
                                                    plan["far_from"], sampled, least=count)
    result["far"] = window_errors(plan["own"], far_found["received"], far_found["lag"], own_first, count)
    result["far_record"] = (time, far_diff, far_at, far_known)

    # Own bit j at our pad, in UI after T0, from the far end's alignment
    result["tx_latency"] = ((plan["far_from"] - T0) / UI - far_found["lag"] + far_found["phase"]
                            - LINE_DELAY / UI)

    # Our receiver: rx_d words on rclk
    rx_first, count = plan["rx_window"]
    rclk_edges = crossings(time, wave["v(rclk)"], vdd / 2, rising=False)
    rclk_edges = rclk_edges[(rclk_edges > duplex_at + (rx_first - MARGIN_BITS) * UI) &
                            (rclk_edges + RCLK_SAMPLE < time[-1])]
    if len(rclk_edges) < 2:
        raise BenchError(f"only {len(rclk_edges)} rclk edges after the far end starts")
    words = [measure.sample(time, wave[f"v(rxd{index})"], rclk_edges + RCLK_SAMPLE, vdd / 2)
             for index in range(8)]
    received = np.stack(words, axis=1).reshape(-1)
    rx_found = measure.compare(plan["far_prbs"], received, min_bits=min(count, received.size))
    result["rx"] = window_errors(plan["far_prbs"], received, rx_found["lag"], rx_first, count)

    # Far bit launch to the rclk edge that delivers it, in UI
    sent_index = np.arange(received.size) + rx_found["lag"]
    delivered = rclk_edges[np.arange(received.size) // 8]
    result["rx_latency"] = float(np.max((delivered - (duplex_at + sent_index * UI)) / UI))

    # Slicer input on the sampling grid
    slicer = wave["v(xlane.xrx.outp)"] - wave["v(xlane.xrx.outn)"]
    instants = np.sort(np.concatenate([
        crossings(time, wave["v(xlane.xrx.cks)"], vdd / 2, True),
        crossings(time, wave["v(xlane.xrx.cksb)"], vdd / 2, True)]))
    instants = instants[(instants > plan["window_at"]) & (instants < time[-1] - 2 * UI)]
    if len(instants) < 16:
        raise BenchError(f"only {len(instants)} slicer clock edges in the {plan['name']} deck")
    origin, _ = grid_fit(instants)
    grid_found, _, grid_at, grid_known = recover(time, slicer, 0.0, plan["far_prbs"], origin - UI / 2,
                                                 len(instants) - 2, phases=[0.5],
                                                 least=min(count, len(instants) - 2))
    result["slicer_record"] = (time, slicer, grid_at, grid_known)
    result["grid_errors"] = grid_found["errors"]

    # The eye's bits as indices of the far stream, for the model
    result["eye_bits"] = (plan["quiet_bits"] + max(grid_found["lag"], 0), len(grid_known))

    # Energy with both directions on
    sent_bits = int((time[-1] - plan["window_at"]) / UI)
    window = (plan["window_at"], plan["window_at"] + sent_bits * UI)
    result["energy_bits"] = sent_bits
    result["slice_pj"] = sent_bits * measure.energy_pj_per_bit(time, -wave["i(vdd)"], vdd, *window,
                                                               sent_bits)
    charge = sum(measure.pullup_charge(time, wave[f"v({node})"], -wave[f"i({source.lower()})"], *window)
                 for source, node in TX_SOURCES)
    result["sources_pj"] = vdd * charge * 1e12
    return result


def join(results, sub_gain, plan_list):
    """Figures of the corner from the decks' raw results."""
    echo = next(result for result in results if "residual" in result)
    rx = {key: sum(result["rx"][key] for result in results) for key in ("errors", "bits", "beside")}
    far = {key: sum(result["far"][key] for result in results) for key in ("errors", "bits", "beside")}

    # Each deck compares its own positions, so together they must cover the period once
    for key in ("rx_positions", "far_positions"):
        covered = sorted(position for plan in plan_list for position in positions(plan[key]))
        if covered != list(range(measure.PRBS7_PERIOD)):
            raise BenchError("the decks' compare windows do not cover the PRBS7 period exactly once")

    eye_shape = measure.eye_union([result["slicer_record"] for result in results], UI)
    far_eye = measure.eye_union([result["far_record"] for result in results], UI)
    bits = sum(result["energy_bits"] for result in results)
    slice_energy = sum(result["slice_pj"] for result in results) / bits
    source_energy = sum(result["sources_pj"] for result in results) / bits
    echo_pct = measure.echo_percent(echo["residual"], sub_gain, echo["pad_swing"])

    return [
        ("errors", rx["errors"] + far["errors"]),
        ("bits", min(rx["bits"], far["bits"])),
        ("errors_rx", rx["errors"]),
        ("bits_rx", rx["bits"]),
        ("errors_far", far["errors"]),
        ("bits_far", far["bits"]),
        ("errors_beside_windows", rx["beside"] + far["beside"]),
        ("echo_pct", echo_pct),
        ("echo_residual_mv", echo["residual"] * 1e3),
        ("pad_swing_mv", echo["pad_swing"] * 1e3),
        ("sub_cm_v", echo["sub_cm"]),
        ("replica_skew_ps", echo["replica_skew"] * 1e12),
        ("pad_edge_20_80_ps", echo["pad_edge"] * 1e12),
        ("pad_settle_ps", echo["pad_settle"] * 1e12),
        ("eye_height_mv", eye_shape["height"] * 1e3),
        ("eye_width_ui", eye_shape["width_ui"]),
        ("sampling_margin_ps", measure.sampling_margin_ps(eye_shape, 0.5, UI)),
        ("slicer_grid_errors", sum(result["grid_errors"] for result in results)),
        ("far_eye_mv", far_eye["height"] * 1e3),
        ("energy_slice_pj_per_bit", slice_energy),
        ("energy_sources_pj_per_bit", source_energy),
        ("energy_pj_per_bit", slice_energy + source_energy),
        ("tx_latency_ui", max(result["tx_latency"] for result in results)),
        ("rx_latency_ui", max(result["rx_latency"] for result in results)),
    ]


# ============================================================================
# Run
# ============================================================================

def solver_counts(log):
    """Newton iterations and time points of a transient, from its rusage lines.

    Unlike CPU time, these do not move with the load on the machine."""
    try:
        found = ngspice.measures(log, ["Transient iterations", "Transient timepoints"])
    except ngspice.SimulationError as error:
        raise BenchError(f"the deck's log has no solver counts: {error}") from error
    return {"iterations": int(found["Transient iterations"]),
            "time_points": int(found["Transient timepoints"])}


def run_deck(env, plan, codes, start, folder):
    text, saves = deck(env, plan, codes, start)
    log, usage = ngspice.run_timed(text, folder, name="lane")
    usage.update(solver_counts(log))
    wave = ngspice.read_wrdata(Path(folder) / "lane.txt", saves)
    return analyse(wave, plan, float(env["SIGNOFF_VDD"])), usage


def run_decks(env, codes, folder, workers=2, sub_gain=None, phase_ui=None, start=None):
    """Run the transistor lane at env's corner with the given codes.

    env holds SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_VDD and SIGNOFF_CORNER,
    codes holds seg, rep, pk, dly, vose and voso, and every run goes in its
    own folder under folder. phase_ui is our data's phase after the far
    end's as the model counts it (default: the far end FAR_OFFSET after
    T0). start is extract.front_state's state and sub_gain the model bench's
    subtractor gain; the runs that give them are made here when they are
    not handed in.

    Returns the figures as a list of (name, value) and the decks' plans,
    each with eye_bits, the (first, count) far bits of its slicer eye."""
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_CORNER"):
        if not env.get(name):
            raise BenchError(f"env has no {name}")
    if isinstance(workers, bool) or not isinstance(workers, int) or workers < 1:
        raise BenchError(f"workers must be a positive integer, got {workers!r}")
    codes = check_codes(codes, code_widths(lane_ports()))
    offset = FAR_OFFSET if phase_ui is None else far_offset(phase_ui)
    folder = Path(folder)
    figures, cpu = [], 0.0

    # Start state and gain, unless handed in
    if start is None:
        start, seconds = settle_run(env, folder / "settle")
        figures.append(("cpu_s_settle", seconds))
        cpu += seconds
    if sub_gain is None:
        sub_gain, seconds = gain_run(env, folder / "front")
        figures = [("sub_gain", sub_gain)] + figures + [("cpu_s_front", seconds)]
        cpu += seconds
    if not 0.05 < sub_gain < 1.0:
        raise BenchError(f"subtractor gain {sub_gain:.3g} is not a working subtractor")
    start = extract.nested(start, "xlane.xrx.")

    # Decks side by side
    plan_list = plans(offset=offset)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        jobs = [pool.submit(run_deck, env, plan, codes, start, folder / plan["name"])
                for plan in plan_list]
        done = [job.result() for job in jobs]
    results = [result for result, _ in done]
    figures = join(results, sub_gain, plan_list) + [("far_offset_ps", offset * 1e12)] + figures

    # Positions compared and cost, deck by deck
    for plan, (result, usage) in zip(plan_list, done):
        name = plan["name"]
        simulated = plan["tstop"] / UI
        for direction in ("rx", "far"):
            covered = positions(plan[f"{direction}_positions"])
            figures += [(f"first_position_{direction}_{name}", covered[0]),
                        (f"last_position_{direction}_{name}", covered[-1])]
        figures += [(f"simulated_bits_{name}", simulated),
                    (f"cpu_s_{name}", usage["cpu_s"]),
                    (f"cpu_s_per_bit_{name}", usage["cpu_s"] / simulated),
                    (f"memory_mb_{name}", usage["memory_mb"]),
                    (f"iterations_{name}", usage["iterations"]),
                    (f"time_points_{name}", usage["time_points"])]
    cpu += sum(usage["cpu_s"] for _, usage in done)
    simulated = sum(plan["tstop"] / UI for plan in plan_list)
    iterations = sum(usage["iterations"] for _, usage in done)
    figures += [("cpu_s_lane", cpu), ("cpu_s_per_bit", cpu / simulated),
                ("iterations_per_bit", iterations / simulated), ("simulated_bits", simulated)]
    decks = [dict(plan, eye_bits=result["eye_bits"]) for plan, result in zip(plan_list, results)]
    return figures, decks


def run_lane(env, codes, folder, workers=2, **options):
    """run_decks without the plans: the figures alone."""
    return run_decks(env, codes, folder, workers, **options)[0]


def read_codes(text):
    """Codes from a JSON object, given as text or as the path of a file."""
    if text is None:
        return dict(CODES)
    source = text
    if not text.lstrip().startswith("{"):
        path = Path(text)
        if not path.is_file():
            raise BenchError(f"--codes is neither a JSON object nor a file: {text}")
        source = path.read_text()
    try:
        codes = json.loads(source)
    except json.JSONDecodeError as error:
        raise BenchError(f"--codes is not valid JSON: {error}") from error
    return codes


def main(argv=None):
    parser = argparse.ArgumentParser(description="PRBS7 both ways through the channel")
    parser.add_argument("--codes", help="JSON object of seg, rep, pk, dly, vose and voso, "
                                        "or a file holding one (default: the fixed codes)")
    parser.add_argument("--phase-ui", type=float,
                        help="our data's phase after the far end's, as the model counts it "
                             f"(default: the far end {FAR_OFFSET * 1e12:g} ps after T0)")
    parser.add_argument("--workers", type=int, default=2, help="decks run side by side")
    args = parser.parse_args(argv)
    env = extract.environment()
    offset = FAR_OFFSET if args.phase_ui is None else far_offset(args.phase_ui)
    figures = run_lane(env, read_codes(args.codes), Path(env["SIGNOFF_DIR"]), args.workers,
                       phase_ui=args.phase_ui)
    for name, value in figures + [("phase_ui", model_phase(offset))]:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, ExtractError, ngspice.SimulationError, ValueError) as error:
        print(f"lane bench failed: {error}", file=sys.stderr)
        sys.exit(1)
