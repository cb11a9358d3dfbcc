#!/usr/bin/env python3
# ============================================================================
# lane.py  PRBS7 both ways through the channel at one corner
# ============================================================================

import argparse
import json
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from fesduplex import measure, ngspice  # noqa: E402

# ============================================================================
# Fixed codes
# ============================================================================
# The command line runs with these unless --codes is given. They come from
# block runs at tt (datasheet, section on fixed codes).

CODES = {
    "seg":  0xFF,
    "rep":  34,
    "pk":   6,
    "dly":  15,
    "vose": 0,
    "voso": 0,
}

# ============================================================================
# Timing
# ============================================================================

UI          = 62.5e-12
EDGE        = 15e-12
T0          = 200e-12      # TX clock origin: ck2 and p0 rise here
WORD_LAUNCH = 380e-12      # d[7:0] change this long after ck2 rises, 120 ps before capture
FAR_OFFSET  = 23e-12       # far-end bit edges against our TX grid
RCLK_SAMPLE = 0.0          # rx_d changes after rclk rises and is read on its fall
RAMP        = 100e-12      # supply ramp at power-up
MAX_STEP    = 2e-12        # echo within 0.5%, eye and pad edges as at 1 ps, 30% less CPU
LINE_DELAY  = 20e-12       # pad to far pad

# Deck plan, in UI
ECHO_FROM   = 12           # echo window opens this long after T0
ECHO_BITS   = 40           # echo window, far end and neighbours quiet
ECHO_GUARD  = 4            # quiet after the echo window
LEAD_BITS   = 8            # far bits after the far end starts that are not compared
START_BITS  = 20           # far bits of the duplex deck that fall in its start-up
TX_LATENCY  = 14           # own bit j is at the pad about T0 + (j + TX_LATENCY) UI
TAIL_BITS   = 20           # after the last compared far bit, for the receive pipeline
MARGIN_BITS = 4            # sampled on each side of a compare window
SEEDS       = {"own": 0x7F, "far": 0x35, "next_near": 0x4B, "next_far": 0x19,
               "prev_near": 0x62, "prev_far": 0x0D}


class BenchError(Exception):
    pass


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"missing {', '.join(missing)}: run through 'signoff sim' or 'signoff run'")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(os.environ[name]).is_file():
            raise BenchError(f"{name} points at {os.environ[name]}, which does not exist")
    return {name: os.environ[name] for name in names}


# ============================================================================
# Lane ports and codes
# ============================================================================

def lane_ports(path=ROOT / "spice" / "lane.sp"):
    """Port names of the lane subcircuit, in order."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"missing {path}")
    ports, inside = None, False
    for raw in path.read_text().splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        fields = line.split()
        if fields[0].lower() == ".subckt" and len(fields) > 1 and fields[1] == "lane":
            ports, inside = fields[2:], True
        elif inside and line.startswith("+"):
            ports += line[1:].split()
        elif inside:
            break
    if not ports:
        raise BenchError(f"{path} holds no .subckt lane")
    return ports


def code_widths(ports):
    """Bits of each code, counted from the lane's ports."""
    widths = {}
    for code in CODES:
        indices = sorted(int(match.group(1)) for port in ports
                         if (match := re.fullmatch(rf"{code}(\d+)", port)))
        if not indices or indices != list(range(len(indices))):
            raise BenchError(f"the lane's {code} ports are missing or not numbered from 0")
        widths[code] = len(indices)
    return widths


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


def code_nets(value, bits):
    return [("vdd" if (value >> index) & 1 else "0") for index in range(bits)]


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
# Sources
# ============================================================================

def pwl(bits, start, low, high, step=UI, edge=EDGE):
    """Points of an NRZ PWL with linear edges centred on each bit boundary.

    A bit of 0.5 parks the source at mid-supply (a quiet, terminated end)."""
    points = [(0.0, low + (high - low) * bits[0])]
    level = points[0][1]
    for index, bit in enumerate(bits):
        value = low + (high - low) * bit
        if value != level:
            edge_at = start + index * step
            points.append((edge_at - edge / 2, level))
            points.append((edge_at + edge / 2, value))
            level = value
    return points


def pwl_text(name, plus, minus, points):
    body = " ".join(f"{time:.4e} {value:.4f}" for time, value in points)
    lines, line = [], ""
    for token in body.split(" "):
        if len(line) > 90:
            lines.append(line)
            line = ""
        line += token + " "
    lines.append(line)
    return f"{name} {plus} {minus} pwl(\n+ " + "\n+ ".join(lines) + ")\n"


def pulse(name, node, period, delay, vdd, edge=EDGE):
    width = period / 2 - edge
    return (f"{name} {node} 0 pulse(0 {vdd} {delay - edge / 2:.4e} {edge:.4e} {edge:.4e} "
            f"{width:.4e} {period:.4e})\n")


def clock(name, node, period, delay, vdd):
    return pulse(name, f"{node}_s", period, delay, vdd) + f"R{name[1:]} {node}_s {node} 50\n"


# The TX pins that the bench drives from its own sources. The forwarded
# clock's sources are the far end's and are left out of the energy.
TX_SOURCES = ([(f"Vd{index}", f"d{index}_s") for index in range(8)]
              + [("Vck2", "ck2_s"), ("Vck2b", "ck2b_s")]
              + [(f"V{phase}", f"{phase}_s") for phase in ("p0", "p90", "p180", "p270")])


# ============================================================================
# Deck plans
# ============================================================================

def prbs_from(count, seed, position):
    """count bits of the PRBS7 of seed, starting at a position of its period."""
    position %= measure.PRBS7_PERIOD
    return measure.prbs7(count + position, seed)[position:]


def plans(split=None):
    """The two decks of one corner.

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
    far_start = T0 + FAR_OFFSET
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

    # TX words, d0 first in time
    words = plan["own"].reshape(-1, 8)
    for lane_bit in range(8):
        points = pwl(words[:, lane_bit], T0 + WORD_LAUNCH, 0.0, vdd, step=8 * UI)
        text.append(pwl_text(f"Vd{lane_bit}", f"d{lane_bit}_s", "0", points))
        text.append(f"Rd{lane_bit} d{lane_bit}_s d{lane_bit} 50\n")

    # TX clocks
    text.append(clock("Vck2", "ck2", 8 * UI, T0, vdd))
    text.append(clock("Vck2b", "ck2b", 8 * UI, T0 + 4 * UI, vdd))
    for index, phase in enumerate(("p0", "p90", "p180", "p270")):
        text.append(clock(f"V{phase}", phase, 4 * UI, T0 + index * UI, vdd))

    # Slice
    text.append(lane_instance(ports, codes, widths))

    # Channel and pads
    text.append("Xdata next_near pad prev_near next_far farpad prev_far 0 channel_data\n")
    text.append("Xclock ckp ckn farckp farckn 0 channel_clock\n")
    for node in ("pad", "farpad", "next_near", "next_far", "prev_near", "prev_far",
                 "ckp", "ckn", "farckp", "farckn"):
        text.append(f"Xpad_{node} {node} 0 pad_esd\n")

    # Far end
    far_start = T0 + FAR_OFFSET
    text.append(pwl_text("Vfar", "farsrc", "0", pwl(plan["far"], far_start, 0.0, vdd)))
    text.append("Xfartx farsrc farpad vmid 0 farend_tx\n")
    text.append("Xfarrep farsrc farrep vmid 0 farend_replica\n")

    # Forwarded clock, a quarter period after the far data
    clock_at = far_start + UI / 2
    text.append(pulse("Vfckp", "farclkp", 2 * UI, clock_at, vdd))
    text.append(pulse("Vfckn", "farclkn", 2 * UI, clock_at + UI, vdd))
    text.append("Xfarclk farclkp farclkn farckp farckn 0 farend_clock\n")

    # Neighbours at both ends
    for name, bits in plan["neighbours"].items():
        text.append(pwl_text(f"V{name}", f"{name}_src", "0", pwl(bits, far_start + 7e-12, 0.0, vdd)))
        text.append(f"X{name}tx {name}_src {name} vmid 0 farend_tx\n")

    # Start state of the slow front-end nodes
    items = [f"v({node})={volts:.5f}" for node, volts in sorted(start.items())]
    for index in range(0, len(items), 4):
        text.append(".ic " + " ".join(items[index:index + 4]) + "\n")

    # Transient
    saves = (["v(pad)", "v(xlane.rep)", "v(farpad)", "v(farrep)", "v(rclk)",
              "v(xlane.xrx.subp)", "v(xlane.xrx.subn)", "v(xlane.xrx.outp)", "v(xlane.xrx.outn)",
              "v(xlane.xrx.cks)", "v(xlane.xrx.cksb)", "i(vdd)"]
             + [f"v(rxd{index})" for index in range(8)]
             + [f"v({node})" for _, node in TX_SOURCES]
             + [f"i({source.lower()})" for source, _ in TX_SOURCES])
    text.append(".options klu\n")
    text.append(f".tran 0.5p {plan['tstop']:.4e} 0 {MAX_STEP:.3e} uic\n")
    text.append(".control\nset wr_singlescale\nset wr_vecnames\noption numdgt=7\nrun\n")
    # quit keeps batch mode from running the transient a second time
    text.append("wrdata lane.txt " + " ".join(saves) + "\nquit\n.endc\n.end\n")
    return "".join(text), saves


# ============================================================================
# Front end at this corner
# ============================================================================

FRONT_BLOCKS = {"xsub": "rx_sub", "xamp": "rx_amp", "xbias": "rx_bias", "xfwd": "rx_fwdclk"}
FRONT_NETS   = ("subp", "subn", "outp", "outn", "vbn")
FRONT_STOP   = 10e-9
FRONT_STEP   = 9.5e-9


def front_run(env, codes, folder):
    """Subtractor gain and the settled front end, from a short run of the real blocks.

    The bias filter, the forwarded clock's V_M and the duty corrector settle
    over nanoseconds, which would cost hundreds of simulated bits in the lane.
    The receive front end alone is run here until it has settled, and its node
    voltages become the lane's initial conditions. The operating point is not
    used because it fails at ss_cold. The pad steps by 40 mV near the end, with
    the replica parked, to give the subtractor's gain.

    Returns the gain figures, the start state and the run's usage."""
    vdd = float(env["SIGNOFF_VDD"])
    vmid = vdd / 2
    pk = " ".join(code_nets(codes["pk"], code_widths(lane_ports())["pk"]))
    text = (f"front end at {env['SIGNOFF_CORNER']}\n"
            f".include {env['SIGNOFF_HEADER']}\n.include {env['SIGNOFF_NETLIST']}\n"
            f"Vdd vdd 0 pwl(0 0 {RAMP:.3e} {vdd})\nIref vdd iref 20u\n"
            f"Vpad pad 0 pwl(0 0 {RAMP:.3e} {vmid - 0.02:.5f} {FRONT_STEP:.4e} {vmid - 0.02:.5f} "
            f"{FRONT_STEP + 10e-12:.4e} {vmid + 0.02:.5f})\n"
            + pulse("Vfckp", "fcp", 2 * UI, 200e-12, vdd) + pulse("Vfckn", "fcn", 2 * UI, 200e-12 + UI, vdd)
            + "Rfcp fcp ckp 50\nRfcn fcn ckn 50\n"
            "Xpadp ckp 0 pad_esd\nXpadn ckn 0 pad_esd\n"
            "Xrep vdd 0 0 0 0 0 vdd vdd rep vdd 0 tx_replica\n"
            "Xsub pad rep subp subn vdd 0 rx_sub\n"
            f"Xamp subp subn {pk} vbn outp outn vdd 0 rx_amp\n"
            "Xbias iref vbn vdd 0 rx_bias\n"
            "Xfwd ckp ckn vbn ck8 ck8b vdd 0 rx_fwdclk\n"
            f".include {ROOT / 'benches' / 'models' / 'channel.sp'}\n"
            ".options klu\n"
            f".tran 1p {FRONT_STOP:.4e} {FRONT_STEP - 0.2e-9:.4e} 2p uic\n"
            ".control\nrun\nset wr_singlescale\nset wr_vecnames\nwrdata front.txt all\n"
            "quit\n.endc\n.end\n")
    _, usage = ngspice.run_timed(text, folder, name="front")
    column = ngspice.read_wrdata(Path(folder) / "front.txt")
    for name in ("subp", "subn", "vbn", "iref"):
        if name not in column:
            raise BenchError(f"the front-end run has no {name}")
    time = column["time"]

    # Subtractor gain across the pad step
    diff = column["subp"] - column["subn"]
    before = np.interp(FRONT_STEP - 20e-12, time, diff)
    after = np.interp(FRONT_STOP - 20e-12, time, diff)
    gain = {"sub_gain": (after - before) / 0.04,
            "sub_cm": float(np.interp(FRONT_STEP - 20e-12, time,
                                      (column["subp"] + column["subn"]) / 2))}
    if not 0.05 < gain["sub_gain"] < 1.0:
        raise BenchError(f"subtractor gain {gain['sub_gain']:.3g} is not a working subtractor")

    # Settled state before the step
    row = np.argmin(abs(time - (FRONT_STEP - 20e-12)))
    state = {}
    for name, values in column.items():
        if "#" in name or "(" in name or name.startswith(("l.", "v.")) or name == "time":
            continue
        prefix = name.split(".")[0]
        if prefix in FRONT_BLOCKS or name in FRONT_NETS:
            state[f"xlane.xrx.{name}"] = float(values[row])
        elif name == "iref":
            state["iref"] = float(values[row])
    return gain, state, usage


# ============================================================================
# Waveform analysis
# ============================================================================

def crossings(time, wave, level, rising=True):
    above = wave > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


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
    _, pad_eye, pad_first, pad_known = recover(time, wave["v(pad)"], vdd / 2, own, first,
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
    return {"pad_swing": swing, "replica_skew": max(skews, key=abs)}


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


def join(results, gain, plan_list):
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
    echo_pct = measure.echo_percent(echo["residual"], gain["sub_gain"], echo["pad_swing"])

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
        ("sub_gain", gain["sub_gain"]),
        ("sub_cm_v", gain["sub_cm"]),
        ("replica_skew_ps", echo["replica_skew"] * 1e12),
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

def run_deck(env, plan, codes, start, folder):
    text, saves = deck(env, plan, codes, start)
    _, usage = ngspice.run_timed(text, folder, name="lane")
    wave = ngspice.read_wrdata(Path(folder) / "lane.txt", saves)
    return analyse(wave, plan, float(env["SIGNOFF_VDD"])), usage


def run_lane(env, codes, folder, workers=2):
    """Run the transistor lane at env's corner with the given codes.

    env holds SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_VDD and SIGNOFF_CORNER,
    codes holds seg, rep, pk, dly, vose and voso, and every run goes in its
    own folder under folder. Returns the figures as a list of (name, value)."""
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_CORNER"):
        if not env.get(name):
            raise BenchError(f"env has no {name}")
    if isinstance(workers, bool) or not isinstance(workers, int) or workers < 1:
        raise BenchError(f"workers must be a positive integer, got {workers!r}")
    codes = check_codes(codes, code_widths(lane_ports()))
    folder = Path(folder)

    # Front end, then the decks side by side
    gain, start, front_usage = front_run(env, codes, folder / "front")
    plan_list = plans()
    with ThreadPoolExecutor(max_workers=workers) as pool:
        jobs = [pool.submit(run_deck, env, plan, codes, start, folder / plan["name"])
                for plan in plan_list]
        done = [job.result() for job in jobs]
    results = [result for result, _ in done]
    figures = join(results, gain, plan_list)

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
                    (f"memory_mb_{name}", usage["memory_mb"])]
    cpu = front_usage["cpu_s"] + sum(usage["cpu_s"] for _, usage in done)
    simulated = sum(plan["tstop"] / UI for plan in plan_list)
    figures += [("cpu_s_front", front_usage["cpu_s"]), ("cpu_s", cpu),
                ("cpu_s_per_bit", cpu / simulated), ("simulated_bits", simulated)]
    return figures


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
    parser.add_argument("--workers", type=int, default=2, help="decks run side by side")
    args = parser.parse_args(argv)
    env = environment()
    figures = run_lane(env, read_codes(args.codes), Path(env["SIGNOFF_DIR"]), args.workers)
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, ngspice.SimulationError, ValueError) as error:
        print(f"lane bench failed: {error}", file=sys.stderr)
        sys.exit(1)
