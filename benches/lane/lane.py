#!/usr/bin/env python3
# ============================================================================
# lane.py  PRBS7 both ways through the channel at one corner
# ============================================================================

import argparse
import os
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from fesduplex import measure, ngspice  # noqa: E402

# ============================================================================
# Fixed codes
# ============================================================================
# Training does not exist yet, so these come from block runs at tt (see the
# datasheet, section on fixed codes) and are the same at every corner.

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
SETTLE      = 0.5e-9       # clocks and dividers start
QUIET_BITS  = 48           # echo window: far end and neighbours quiet
BOTH_BITS   = 176          # both directions at once
TAIL_BITS   = 8            # after the last compared bit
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


def code_nets(value, bits):
    return [("vdd" if (value >> index) & 1 else "0") for index in range(bits)]


# ============================================================================
# Deck
# ============================================================================

def deck(env, own, far, neighbours, tstop, start):
    vdd = float(env["SIGNOFF_VDD"])
    vmid = vdd / 2
    text = [f"fesduplex lane at {env['SIGNOFF_CORNER']}\n",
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
    words = own.reshape(-1, 8)
    for lane_bit in range(8):
        points = pwl(words[:, lane_bit], T0 + WORD_LAUNCH, 0.0, vdd, step=8 * UI)
        text.append(pwl_text(f"Vd{lane_bit}", f"d{lane_bit}_s", "0", points))
        text.append(f"Rd{lane_bit} d{lane_bit}_s d{lane_bit} 50\n")

    # TX clocks
    text.append(clock("Vck2", "ck2", 8 * UI, T0, vdd))
    text.append(clock("Vck2b", "ck2b", 8 * UI, T0 + 4 * UI, vdd))
    for index, phase in enumerate(("p0", "p90", "p180", "p270")):
        text.append(clock(f"V{phase}", phase, 4 * UI, T0 + index * UI, vdd))

    # Codes
    seg = code_nets(CODES["seg"], 8)
    rep = code_nets(CODES["rep"], 6)
    pk = code_nets(CODES["pk"], 4)
    dly = code_nets(CODES["dly"], 6)
    vose = code_nets(abs(CODES["vose"]), 6) + ["vdd" if CODES["vose"] < 0 else "0"]
    voso = code_nets(abs(CODES["voso"]), 6) + ["vdd" if CODES["voso"] < 0 else "0"]

    # Slice
    ports = ([f"d{index}" for index in range(8)] + ["ck2", "ck2b", "p0", "p90", "p180", "p270"]
             + seg + rep + ["0", "0", "pad", "ckp", "ckn", "iref"] + pk + vose + voso + dly
             + [f"rxd{index}" for index in range(8)] + ["rclk", "vdd", "0"])
    text.append("Xlane " + " ".join(ports) + " lane\n")

    # Channel and pads
    text.append("Xdata next_near pad prev_near next_far farpad prev_far 0 channel_data\n")
    text.append("Xclock ckp ckn farckp farckn 0 channel_clock\n")
    for node in ("pad", "farpad", "next_near", "next_far", "prev_near", "prev_far",
                 "ckp", "ckn", "farckp", "farckn"):
        text.append(f"Xpad_{node} {node} 0 pad_esd\n")

    # Far end
    far_start = T0 + FAR_OFFSET
    text.append(pwl_text("Vfar", "farsrc", "0", pwl(far, far_start, 0.0, vdd)))
    text.append("Xfartx farsrc farpad vmid 0 farend_tx\n")
    text.append("Xfarrep farsrc farrep vmid 0 farend_replica\n")

    # Forwarded clock, a quarter period after the far data
    clock_at = far_start + UI / 2
    text.append(pulse("Vfckp", "farclkp", 2 * UI, clock_at, vdd))
    text.append(pulse("Vfckn", "farclkn", 2 * UI, clock_at + UI, vdd))
    text.append("Xfarclk farclkp farclkn farckp farckn 0 farend_clock\n")

    # Neighbours at both ends
    for name, bits in neighbours.items():
        node = name
        text.append(pwl_text(f"V{name}", f"{name}_src", "0", pwl(bits, far_start + 7e-12, 0.0, vdd)))
        text.append(f"X{name}tx {name}_src {node} vmid 0 farend_tx\n")

    # Start state of the slow front-end nodes
    items = [f"v({node})={volts:.5f}" for node, volts in sorted(start.items())]
    for index in range(0, len(items), 4):
        text.append(".ic " + " ".join(items[index:index + 4]) + "\n")

    # Transient
    saves = ["v(pad)", "v(xlane.rep)", "v(farpad)", "v(farrep)", "v(rclk)",
             "v(xlane.xrx.subp)", "v(xlane.xrx.subn)", "v(xlane.xrx.outp)", "v(xlane.xrx.outn)",
             "v(xlane.xrx.cks)", "v(xlane.xrx.cksb)", "i(vdd)"] + [f"v(rxd{index})" for index in range(8)]
    text.append(f".tran 0.5p {tstop:.4e} 0 1p uic\n")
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


def front_run(env, folder):
    """Subtractor gain and the settled front end, from a short run of the real blocks.

    The bias filter, the forwarded clock's V_M and the duty corrector settle
    over nanoseconds, which would cost hundreds of simulated bits in the lane.
    The receive front end alone is run here until it has settled, and its node
    voltages become the lane's initial conditions. The operating point is not
    used because it fails at ss_cold. The pad steps by 40 mV near the end, with
    the replica parked, to give the subtractor's gain."""
    vdd = float(env["SIGNOFF_VDD"])
    vmid = vdd / 2
    pk = " ".join(code_nets(CODES["pk"], 4))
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
            f".tran 1p {FRONT_STOP:.4e} {FRONT_STEP - 0.2e-9:.4e} 2p uic\n"
            ".control\nrun\nset wr_singlescale\nset wr_vecnames\nwrdata front.txt all\n"
            "quit\n.endc\n.end\n")
    ngspice.run(text, folder, name="front")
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
    return gain, state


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
    """Sample a serial waveform on a UI grid, find the phase and lag that fit the sent bits."""
    best = None
    for phase in phases:
        instants = first + (np.arange(count) + phase) * UI
        bits = measure.sample(time, wave, instants, threshold)
        try:
            found = measure.compare(sent, bits, min_bits=least)
        except ValueError:
            continue
        if best is None or found["errors"] < best[1]["errors"]:
            best = (phase, found)
    if best is None:
        raise BenchError("no phase gave enough bits to compare")
    phase, found = best
    known = np.array([sent[k + found["lag"]] for k in range(count)
                      if 0 <= k + found["lag"] < len(sent)])
    offset = max(0, -found["lag"])
    shape = measure.eye(time, wave - threshold, UI, first + offset * UI, known[:count - offset])
    return found, shape, first + offset * UI, known


def grid_fit(instants):
    """Least-squares uniform grid through the sampling instants."""
    index = np.round((instants - instants[0]) / UI)
    slope, origin = np.polyfit(index, instants, 1)
    return origin, slope


# ============================================================================
# Run
# ============================================================================

def plan(both_bits):
    """Bit streams and windows of one lane run."""
    settle_bits = int(np.ceil(SETTLE / UI))
    quiet_bits = settle_bits + QUIET_BITS
    total_bits = quiet_bits + both_bits + TAIL_BITS
    streams = {"own": measure.prbs7(int(np.ceil(total_bits / 8 + 2)) * 8, SEEDS["own"]),
               "far_prbs": measure.prbs7(both_bits + TAIL_BITS, SEEDS["far"])}
    streams["far"] = np.concatenate([np.full(quiet_bits, 0.5), streams["far_prbs"]])
    neighbours = {}
    for name in ("next_near", "next_far", "prev_near", "prev_far"):
        neighbours[name] = np.concatenate([np.full(quiet_bits, 0.5),
                                           measure.prbs7(both_bits + TAIL_BITS, SEEDS[name])])
    far_start = T0 + FAR_OFFSET
    return {"streams": streams, "neighbours": neighbours, "both_bits": both_bits,
            "echo_first": T0 + (settle_bits + 4) * UI, "echo_bits": QUIET_BITS - 8,
            "both_start": far_start + quiet_bits * UI, "tstop": far_start + total_bits * UI}


def analyse(wave, run, vdd, gain):
    """Figures of one lane run from its waveforms."""
    time = wave["time"]
    own, far_prbs = run["streams"]["own"], run["streams"]["far_prbs"]
    both_start = run["both_start"]
    if time[-1] < 0.98 * run["tstop"]:
        raise BenchError(f"the transient stopped at {time[-1]:.3e} s of {run['tstop']:.3e} s")

    # Echo window, far end quiet
    echo_first, echo_bits = run["echo_first"], run["echo_bits"]
    sub = wave["v(xlane.xrx.subp)"] - wave["v(xlane.xrx.subn)"]
    _, pad_eye, pad_first, pad_known = recover(time, wave["v(pad)"], vdd / 2, own, echo_first,
                                               echo_bits, least=echo_bits - 8)
    centres = pad_first + (np.arange(len(pad_known)) + pad_eye["best_phase_ui"]) * UI
    pad_values = np.interp(centres, time, wave["v(pad)"])
    swing = pad_values[pad_known == 1].mean() - pad_values[pad_known == 0].mean()
    residual = measure.peak_to_peak(time, sub, echo_first, echo_first + echo_bits * UI)
    echo = measure.echo_percent(residual, gain["sub_gain"], swing)

    # Replica skew against the driver
    window = (time > echo_first) & (time < echo_first + echo_bits * UI)
    skews = []
    for rising in (True, False):
        pad_edges = crossings(time[window], wave["v(pad)"][window], vdd / 2, rising)
        rep_edges = crossings(time[window], wave["v(xlane.rep)"][window], vdd / 2, not rising)
        if len(pad_edges) == 0 or len(rep_edges) == 0:
            raise BenchError("no edges at the pad or the replica in the echo window")
        nearest = np.array([rep_edges[np.argmin(abs(rep_edges - edge))] - edge for edge in pad_edges])
        skews.append(float(np.median(nearest)))
    skew = max(skews, key=abs)

    # Far end receives our data
    far_diff = wave["v(farpad)"] - wave["v(farrep)"]
    far_found, far_eye, _, _ = recover(time, far_diff, 0.0, own, both_start + 4 * UI,
                                       run["both_bits"] - 8)

    # Our receiver: rx_d words on rclk
    rclk_edges = crossings(time, wave["v(rclk)"], vdd / 2, rising=False)
    rclk_edges = rclk_edges[(rclk_edges > both_start + 24 * UI) &
                            (rclk_edges + RCLK_SAMPLE < time[-1])]
    if len(rclk_edges) < 17:
        raise BenchError(f"only {len(rclk_edges)} rclk edges in the compare window")
    words = [measure.sample(time, wave[f"v(rxd{index})"], rclk_edges + RCLK_SAMPLE, vdd / 2)
             for index in range(8)]
    received = np.stack(words, axis=1).reshape(-1)
    rx_found = measure.compare(far_prbs, received)

    # Eye at the slicer input on the sampling grid
    slicer = wave["v(xlane.xrx.outp)"] - wave["v(xlane.xrx.outn)"]
    instants = np.sort(np.concatenate([
        crossings(time, wave["v(xlane.xrx.cks)"], vdd / 2, True),
        crossings(time, wave["v(xlane.xrx.cksb)"], vdd / 2, True)]))
    instants = instants[(instants > both_start + 8 * UI) & (instants < time[-1] - 2 * UI)]
    origin, _ = grid_fit(instants)
    eye_found, eye_shape, _, _ = recover(time, slicer, 0.0, far_prbs, origin - UI / 2,
                                         len(instants) - 2, phases=[0.5])
    margin = measure.sampling_margin_ps(eye_shape, 0.5, UI)

    # Energy over the window with both directions on
    sent_bits = int((time[-1] - both_start) / UI)
    energy = measure.energy_pj_per_bit(time, -wave["i(vdd)"], vdd, both_start,
                                       both_start + sent_bits * UI, sent_bits)

    return [
        ("errors", rx_found["errors"] + far_found["errors"]),
        ("bits", min(rx_found["bits"], far_found["bits"])),
        ("errors_rx", rx_found["errors"]),
        ("bits_rx", rx_found["bits"]),
        ("errors_far", far_found["errors"]),
        ("bits_far", far_found["bits"]),
        ("echo_pct", echo),
        ("echo_residual_mv", residual * 1e3),
        ("pad_swing_mv", swing * 1e3),
        ("sub_gain", gain["sub_gain"]),
        ("sub_cm_v", gain["sub_cm"]),
        ("replica_skew_ps", skew * 1e12),
        ("eye_height_mv", eye_shape["height"] * 1e3),
        ("eye_width_ui", eye_shape["width_ui"]),
        ("sampling_margin_ps", margin),
        ("slicer_grid_errors", eye_found["errors"]),
        ("far_eye_mv", far_eye["height"] * 1e3),
        ("energy_pj_per_bit", energy),
    ]


def main():
    parser = argparse.ArgumentParser(description="PRBS7 both ways through the channel")
    parser.add_argument("--both-bits", type=int, default=BOTH_BITS)
    args = parser.parse_args()
    env = environment()
    folder = Path(env["SIGNOFF_DIR"])
    vdd = float(env["SIGNOFF_VDD"])
    run = plan(args.both_bits)

    # Simulations
    gain, start = front_run(env, folder / "front")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    text, saves = deck(env, run["streams"]["own"], run["streams"]["far"], run["neighbours"],
                       run["tstop"], start)
    ngspice.run(text, folder / "lane", name="lane")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    wave = ngspice.read_wrdata(folder / "lane" / "lane.txt", saves)

    # Figures
    figures = analyse(wave, run, vdd, gain)
    simulated_bits = run["tstop"] / UI
    figures += [("cpu_s", cpu), ("cpu_s_per_bit", cpu / simulated_bits),
                ("simulated_bits", simulated_bits)]
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, ngspice.SimulationError, ValueError) as error:
        print(f"lane bench failed: {error}", file=sys.stderr)
        sys.exit(1)
