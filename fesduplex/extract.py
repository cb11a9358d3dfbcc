# ============================================================================
# extract.py  Deck writers and readers of the block extraction
# ============================================================================

import importlib.util
import os
import re
from pathlib import Path

import numpy as np

from . import ngspice

ROOT = Path(__file__).resolve().parent.parent

UI          = 62.5e-12
DT          = UI / 32
EDGE        = 15e-12
RAMP        = 100e-12      # supply ramp at power-up
T0          = 200e-12      # TX clock origin: ck2 and p0 rise here
WORD_LAUNCH = 380e-12      # d[7:0] change this long after ck2 rises
CK2         = 8 * UI
CK4         = 4 * UI


class ExtractError(Exception):
    pass


# ============================================================================
# Environment and netlists
# ============================================================================

ENVIRONMENT = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER")


def environment(names=ENVIRONMENT):
    """The signoff variables of a command bench, checked."""
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise ExtractError(f"missing {', '.join(missing)}: run through 'signoff sim' or 'signoff run'")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if name in names and not Path(os.environ[name]).is_file():
            raise ExtractError(f"{name} points at {os.environ[name]}, which does not exist")
    env = {name: os.environ[name] for name in names}
    try:
        env["vdd"] = float(env["SIGNOFF_VDD"])
    except ValueError as error:
        raise ExtractError(f"SIGNOFF_VDD is {env['SIGNOFF_VDD']!r}, not a number") from error
    if not 0.3 < env["vdd"] < 1.2:
        raise ExtractError(f"SIGNOFF_VDD of {env['vdd']} V is not a supply of this kit")
    return env


def load_script(path, name):
    """A bench script loaded as a module, so that one bench can run another's steps."""
    path = Path(path)
    if not path.is_file():
        raise ExtractError(f"missing {path}")
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def logical_lines(text):
    """Netlist lines with $ comments dropped and continuation lines joined."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return [line for line in lines if line and not line.startswith("*")]


def ports(text, cell):
    """Port list of a subcircuit in a netlist text."""
    for line in logical_lines(text):
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == cell:
            return [word.lower() for word in words[2:] if "=" not in word]
    raise ExtractError(f"no .subckt {cell} in the netlist")


def code_width(port_list, prefix):
    """Number of code bits prefix0, prefix1, ... in a port list, which must run unbroken."""
    found = sorted(int(name[len(prefix):]) for name in port_list
                   if re.fullmatch(rf"{re.escape(prefix)}\d+", name))
    if not found:
        raise ExtractError(f"no {prefix}0.. pins in the port list")
    if found != list(range(len(found))):
        raise ExtractError(f"{prefix} pins are not numbered 0 to {len(found) - 1}: {found}")
    return len(found)


def subcircuit(text, cell):
    """Element lines of one subcircuit as word lists, continuations joined and
    comments dropped."""
    lines, inside = [], False
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == cell:
            inside = True
        elif keyword == ".ends" and inside:
            return lines
        elif inside:
            lines.append(words)
    raise ExtractError(f"no complete .subckt {cell} in the netlist")


def gated(text, cell, pins):
    """FinFETs of a subcircuit whose gate is one of the pins."""
    found = [words for words in subcircuit(text, cell)
             if words[0][0].lower() == "n" and words[2].lower() in pins]
    if not found:
        raise ExtractError(f"no device of {cell} has its gate on {', '.join(pins)}")
    return found


def input_load(text, cell, pins, name, hold=0.15):
    """A subcircuit of a cell's input devices alone, as the load it puts on pins.

    Drains go to the far rail and sources to a node held hold volts from
    their own rail, so the devices conduct as they do while the cell
    evaluates and the stand-in has an operating point."""
    lines = [f".subckt {name} {' '.join(pins)} vdd vss"]
    for words in gated(text, cell, pins):
        model = words[5].lower()
        if model.startswith("nmos"):
            lines.append(f"{words[0]} vdd {words[2]} hn vss {' '.join(words[5:])}")
        else:
            lines.append(f"{words[0]} vss {words[2]} hp vdd {' '.join(words[5:])}")
    lines += [f"Vhn hn vss {hold}", f"Vhp vdd hp {hold}", f".ends {name}"]
    return "\n".join(lines) + "\n"


def clock_load(text, cell, pins, name):
    """A subcircuit of the devices of a cell that its clock pins drive, with
    their other nets and those nets' wire loads as the cell has them."""
    devices = gated(text, cell, pins)
    nets = {word.lower() for words in devices for word in words[1:5]}
    lines = [f".subckt {name} {' '.join(pins)} vdd vss"]
    lines += [" ".join(words) for words in devices]
    lines += [" ".join(words) for words in subcircuit(text, cell)
              if words[0].lower().startswith("cw_") and words[1].lower() in nets - set(pins)]
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def render(template, **fields):
    """A deck template with every @NAME@ replaced; unknown or unused names fail."""
    text = Path(template).read_text() if isinstance(template, Path) else template
    wanted = set(re.findall(r"@([A-Z][A-Z0-9_]*)@", text))
    missing = wanted - set(fields)
    if missing:
        raise ExtractError(f"template needs {', '.join(sorted(missing))}")
    unused = set(fields) - wanted
    if unused:
        raise ExtractError(f"template has no place for {', '.join(sorted(unused))}")
    for name, value in fields.items():
        text = text.replace(f"@{name}@", str(value))
    return text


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


def steps(changes, initial, edge=EDGE):
    """PWL points of a level that moves to new values at the given times."""
    points = [(0.0, initial)]
    level = initial
    for time, value in sorted(changes):
        if value != level:
            if time - edge / 2 <= points[-1][0]:
                raise ExtractError(f"level changes at {time:.4e} s overlap the one before")
            points.append((time - edge / 2, level))
            points.append((time + edge / 2, value))
            level = value
    return points


def pwl_text(name, plus, minus, points):
    body = " ".join(f"{time:.5e} {value:.5f}" for time, value in points)
    lines, line = [], ""
    for token in body.split(" "):
        if len(line) > 90:
            lines.append(line)
            line = ""
        line += token + " "
    lines.append(line)
    return f"{name} {plus} {minus} pwl(\n+ " + "\n+ ".join(lines) + ")\n"


def pulse(name, node, period, delay, vdd, edge=EDGE):
    """A clock whose rising edge crosses mid-swing at delay."""
    width = period / 2 - edge
    return (f"{name} {node} 0 pulse(0 {vdd} {delay - edge / 2:.5e} {edge:.4e} {edge:.4e} "
            f"{width:.5e} {period:.5e})\n")


def clock(name, node, period, delay, vdd, ohms=50):
    return pulse(name, f"{node}_s", period, delay, vdd) + f"R{name[1:]} {node}_s {node} {ohms}\n"


# ============================================================================
# Sources without breakpoints
# ============================================================================
# A V source's pwl or pulse sets a breakpoint at every corner, and after each
# one ngspice takes a step of a tenth of the gap to the next. In a long deck
# with many sources skewed against each other that costs a third to two
# thirds of the time points. A B source of time sets none and is sampled
# only at the points the circuit needs.

def clock_points(period, delay, low, high, end, edge=EDGE):
    """PWL points of the clock that pulse() writes, up to end."""
    rise = delay - edge / 2
    if rise < 0 or period <= 2 * edge:
        raise ExtractError(f"a clock of {period:.4e} s at {delay:.4e} s does not fit "
                           f"its {edge:.1e} s edges")
    points = [] if rise == 0 else [(0.0, low)]
    while rise < end:
        fall = rise + period / 2
        points += [(rise, low), (rise + edge, high), (fall, high), (fall + edge, low)]
        rise += period
    return points


def behavioural_text(name, plus, minus, points, end):
    """A B source that follows PWL points through end.

    ngspice's pwl() carries the last segment's slope on past the last point,
    so a flat point is added after end."""
    if not name.upper().startswith("B"):
        raise ExtractError(f"a behavioural source needs a name starting with B, got {name}")
    if not points:
        raise ExtractError(f"{name} has no points")
    times = [time for time, _ in points]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise ExtractError(f"the times of {name} must rise")
    held = list(points) + [(max(end, times[-1]) + EDGE, points[-1][1])]
    pairs = [f"{time:.6e},{value:.5f}" for time, value in held]
    lines = [", ".join(pairs[index:index + 6]) for index in range(0, len(pairs), 6)]
    return f"{name} {plus} {minus} V=pwl(time,\n+ " + ",\n+ ".join(lines) + ")\n"


def behavioural_clock(name, node, period, delay, vdd, end, ohms=50):
    """clock() as a B source, behind the same source resistance."""
    points = clock_points(period, delay, 0.0, vdd, end)
    return behavioural_text(name, f"{node}_s", "0", points, end) + f"R{name[1:]} {node}_s {node} {ohms}\n"


def code_nets(value, bits):
    """Supply nets of a binary code, bit 0 first."""
    if not 0 <= value < 2 ** bits:
        raise ExtractError(f"code {value} does not fit in {bits} bits")
    return [("vdd" if (value >> index) & 1 else "0") for index in range(bits)]


def signed_nets(value, bits=6):
    """Magnitude bits then the sign pin of a sign-and-magnitude code."""
    limit = 2 ** bits - 1
    if not -limit <= value <= limit:
        raise ExtractError(f"signed code {value} is outside +-{limit}")
    return code_nets(abs(value), bits) + ["vdd" if value < 0 else "0"]


def tx_words(bits):
    """Serial bits, d0 first, as rows of eight; the length must be whole words."""
    bits = np.asarray(bits)
    if bits.size % 8:
        raise ExtractError(f"{bits.size} bits are not whole words of eight")
    return bits.reshape(-1, 8)


def tx_slot(index):
    """Start of serial bit index's slot at dout: the rising edge of its 4 GHz phase.

    Word w is captured on the ck2 edge at T0 + w*CK2 and its bit j leaves in
    the slot opened by the phase edge at T0 + w*CK2 + CK4 + j*UI."""
    word, bit = divmod(int(index), 8)
    return T0 + word * CK2 + CK4 + bit * UI


# ============================================================================
# Waveform readers
# ============================================================================

def crossings(time, wave, level, rising=True):
    above = wave > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def pulse_from_wave(time, wave, launch, before, after, dt=DT):
    """One-bit pulse of a waveform, on a dt grid from launch.

    The all-zeros response is the straight line fitted over the window
    [launch - before, launch], extended over the pulse. That takes out a
    slow drift from start-up as well as the offset."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.ndim != 1 or time.shape != wave.shape or time.size < 2:
        raise ExtractError("pulse needs matching 1-D time and wave arrays")
    if not np.all(np.isfinite(wave)):
        raise ExtractError("the waveform holds NaN or infinite values")
    if before <= 0 or after <= 0:
        raise ExtractError("pulse windows must be positive")
    if launch - before < time[0] or launch + after > time[-1] + 1e-15:
        raise ExtractError(f"pulse window {launch - before:.4e} to {launch + after:.4e} s lies "
                           f"outside the run ({time[0]:.4e} to {time[-1]:.4e} s)")
    fit = np.linspace(launch - before, launch, 33)
    slope, offset = np.polyfit(fit - launch, np.interp(fit, time, wave), 1)
    grid = np.arange(int(round(after / dt))) * dt
    return np.interp(launch + grid, time, wave) - (offset + slope * grid)


def complex_columns(columns, name):
    """A complex vector written by wrdata as name_re and name_im."""
    try:
        return columns[f"{name}_re"] + 1j * columns[f"{name}_im"]
    except KeyError as error:
        raise ExtractError(f"no {name}_re and {name}_im in the AC output") from error


def uniform_grid(freq, step):
    """Check that an AC sweep is step, 2 step, 3 step, ... and return its length."""
    freq = np.asarray(freq, dtype=float)
    want = step * np.arange(1, freq.size + 1)
    if freq.size < 8 or not np.allclose(freq, want, rtol=1e-6, atol=1e-3):
        raise ExtractError(f"the AC sweep is not a uniform grid of {step:g} Hz steps")
    return freq.size


def bit_spectrum(freq, ui=UI, edge=EDGE):
    """Spectrum of a unit bit from 0 to ui, linear edges of edge centred on both ends."""
    freq = np.asarray(freq, dtype=float)
    return ui * np.sinc(freq * ui) * np.sinc(freq * edge) * np.exp(-1j * np.pi * freq * ui)


def ac_pulse(freq, response, amplitude, length, dt=DT, ui=UI, edge=EDGE):
    """One-bit pulse of a linear path from its AC response, on a dt grid from launch.

    freq must be a uniform grid k*df, k = 1..N, and response the transfer from
    the bit's source to the node. The record is 1/df long, so the path must
    settle inside it. Frequencies above N*df count as zero."""
    freq = np.asarray(freq, dtype=float)
    response = np.asarray(response, dtype=complex)
    if freq.shape != response.shape or freq.ndim != 1:
        raise ExtractError("AC pulse needs matching 1-D frequency and response arrays")
    step = freq[0]
    uniform_grid(freq, step)
    count = int(round(1 / (step * dt)))
    if freq.size >= count // 2:
        raise ExtractError("the AC sweep reaches past the Nyquist frequency of the pulse grid")
    if length > 1 / step:
        raise ExtractError(f"a pulse of {length:.3e} s is longer than the {1 / step:.3e} s record")

    # DC from the lowest two points, because ngspice sweeps start above zero
    dc = (2 * response[0] - response[1]).real
    spectrum = np.zeros(count // 2 + 1, dtype=complex)
    spectrum[0] = dc * ui
    spectrum[1:freq.size + 1] = response * bit_spectrum(freq, ui, edge)
    wave = np.fft.irfft(spectrum, count) / dt
    return amplitude * wave[:int(round(length / dt))]


def uniform_response(freq, response, step, count, delay=None):
    """A swept AC response resampled onto the grid step, 2 step, ... count step.

    The sweep may be logarithmic. The path's bulk delay is taken out before
    the real and imaginary parts are interpolated and put back after, so
    the phase need not be resolved point by point. Above the sweep the
    response counts as zero."""
    freq = np.asarray(freq, dtype=float)
    response = np.asarray(response, dtype=complex)
    if freq.ndim != 1 or freq.shape != response.shape or freq.size < 8:
        raise ExtractError("AC resampling needs matching 1-D frequency and response arrays")
    if np.any(np.diff(freq) <= 0):
        raise ExtractError("AC frequencies must rise")
    if not np.all(np.isfinite(response)):
        raise ExtractError("the AC response holds NaN or infinite values")
    if delay is None:
        delay = bulk_delay(freq, response)
    grid = step * np.arange(1, count + 1)
    if grid[0] < freq[0] * 0.999:
        raise ExtractError(f"the sweep starts at {freq[0]:.4g} Hz, above the first point {grid[0]:.4g} Hz")
    flat = response * np.exp(2j * np.pi * freq * delay)
    inside = grid <= freq[-1]
    value = np.zeros(count, dtype=complex)
    value[inside] = (np.interp(grid[inside], freq, flat.real)
                     + 1j * np.interp(grid[inside], freq, flat.imag))
    return grid, value * np.exp(-2j * np.pi * grid * delay)


def bulk_delay(freq, response, band=(2e9, 20e9)):
    """Mean group delay of a response over a band, in seconds."""
    inside = (freq >= band[0]) & (freq <= band[1])
    if inside.sum() < 3:
        raise ExtractError("too few AC points in the band that sets the bulk delay")
    phase = np.unwrap(np.angle(response))
    slope = np.polyfit(2 * np.pi * freq[inside], phase[inside], 1)[0]
    return float(-slope)


# ============================================================================
# Amplifier figures
# ============================================================================
# The definitions follow the rx_amp AC bench: gain at the lowest frequency,
# the first -3 dB crossing against it, and the spread of group delay to 8 GHz.

RIPPLE_EDGE = 8e9


def group_delay(freq, response):
    phase = np.unwrap(np.angle(response))
    return -np.gradient(phase, 2 * np.pi * freq)


def gain_db(response):
    return float(20 * np.log10(np.abs(response[0])))


def bandwidth(freq, response):
    """First -3 dB crossing against the lowest-frequency gain, log-interpolated."""
    level = 20 * np.log10(np.abs(response) / np.abs(response[0]))
    below = np.nonzero(level < -3.0103)[0]
    if below.size == 0 or below[0] == 0:
        raise ExtractError("response never falls 3 dB inside the sweep")
    k = below[0]
    x0, x1 = np.log(freq[k - 1]), np.log(freq[k])
    y0, y1 = level[k - 1], level[k]
    return float(np.exp(x0 + (-3.0103 - y0) * (x1 - x0) / (y1 - y0)))


def ripple(freq, response, edge=RIPPLE_EDGE):
    band = freq <= edge * (1 + 1e-9)
    if band.sum() < 10:
        raise ExtractError(f"fewer than 10 points below {edge / 1e9:g} GHz")
    delay = group_delay(freq, response)[band]
    return float(delay.max() - delay.min())


# ============================================================================
# Noise
# ============================================================================

def noise_rms(freq, density, top):
    """RMS of a noise density in V/sqrt(Hz), integrated up to top."""
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    if freq.ndim != 1 or freq.shape != density.shape or freq.size < 4:
        raise ExtractError("noise needs matching 1-D frequency and density arrays")
    if np.any(np.diff(freq) <= 0) or np.any(density < 0) or not np.all(np.isfinite(density)):
        raise ExtractError("noise frequencies must rise and densities be finite and positive")
    if freq[-1] < top * (1 - 1e-9):
        raise ExtractError(f"the noise sweep ends at {freq[-1]:.4g} Hz, below {top:.4g} Hz")
    inside = freq <= top * (1 + 1e-9)
    return float(np.sqrt(np.trapezoid(density[inside] ** 2, freq[inside])))


# ============================================================================
# Clock delay
# ============================================================================

def folded_delay(edges, launches, period):
    """Delay of a clock's edges after the launches before them, modulo period.

    The mean is taken on the circle, because a delay near a whole period
    folds to both ends."""
    edges = np.asarray(edges, dtype=float)
    launches = np.asarray(launches, dtype=float)
    if edges.size < 1 or launches.size < 1:
        raise ExtractError("no clock edges to time")
    spans = []
    for edge in edges:
        before = launches[launches < edge]
        if before.size == 0:
            raise ExtractError(f"a clock edge at {edge:.4e} s comes before any launch")
        spans.append(edge - before[-1])
    angle = np.angle(np.mean(np.exp(2j * np.pi * np.array(spans) / period)))
    spread = np.ptp((np.array(spans) - angle * period / (2 * np.pi) + period / 2) % period)
    if spread > period / 4:
        raise ExtractError(f"clock edges wander by {spread * 1e12:.1f} ps inside one code")
    return float(angle % (2 * np.pi)) * period / (2 * np.pi)


def unfold(folded, first, period, slack):
    """Absolute delays from delays modulo period, in code order.

    first is the absolute delay of the first code. Every later code may be
    at most slack shorter than the one before, which a delay line that
    is monotonic within slack satisfies."""
    folded = list(folded)
    if not folded:
        raise ExtractError("no delays to unfold")
    if abs(((first - folded[0]) / period) - round((first - folded[0]) / period)) > 1e-6:
        raise ExtractError("the first delay does not match its folded value")
    out = [first]
    for value in folded[1:]:
        floor = out[-1] - slack
        out.append(value + np.ceil((floor - value) / period) * period)
    return out


def anchor(delays, known, period, tolerance=5e-12):
    """Delays moved by whole periods so that the last one equals a known delay."""
    shift = round((known - delays[-1]) / period)
    moved = [delay + shift * period for delay in delays]
    if abs(moved[-1] - known) > tolerance:
        raise ExtractError(f"the last delay is {abs(moved[-1] - known) * 1e12:.1f} ps off the "
                           "one the stopped clock gives")
    return moved


# ============================================================================
# Threshold search
# ============================================================================

def bisect_step(low, high, decided_one, probe):
    """One bisection step of a threshold bracket [low, high] after a decision at probe."""
    if not low <= probe <= high:
        raise ExtractError(f"probe {probe} lies outside [{low}, {high}]")
    return (low, probe) if decided_one else (probe, high)


# ============================================================================
# Runs
# ============================================================================

def simulate(deck, folder, name, allow=()):
    """ngspice.run with the CPU seconds of that run.

    The CPU time is the change in this process's children's time, so a
    process must run one simulation at a time for it to be right."""
    import resource
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = ngspice.run(deck, folder, name=name, allow=allow)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    return log, (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)


def state_lines(state, keyword=".ic", per_line=4):
    """.ic or .nodeset lines of a node-voltage dictionary."""
    items = [f"v({node})={volts:.6f}" for node, volts in sorted(state.items())]
    return "".join(f"{keyword} " + " ".join(items[index:index + per_line]) + "\n"
                   for index in range(0, len(items), per_line))


def end_state(columns, prefixes, rename=None, steady=0.05):
    """Mean node voltages over a wrdata 'all' record of a settled circuit.

    Only nets of the given instance prefixes (or top-level nets in the list)
    are kept, and of those only the ones that move less than steady volts
    over the record. Nets that toggle with a clock are left to start from
    zero, because a mean level would start them half-way. rename maps a kept
    name to the one the next deck uses."""
    state = {}
    for name, values in columns.items():
        if name == "time" or "#" in name or "(" in name:
            continue
        if not np.all(np.isfinite(values)):
            raise ExtractError(f"net {name} is not finite in the start-state run")
        if name in prefixes or name.split(".")[0] in prefixes:
            if np.ptp(values) < steady:
                key = rename(name) if rename else name
                state[key] = float(np.mean(values))
    if not state:
        raise ExtractError("the start-state run holds none of the wanted nets")
    return state


SETTLE_STOP = 10e-9
SETTLE_KEEP = 0.2e-9
SETTLE_PORTS = ("iref",)   # nets that a parent passes in by port


def nested(state, prefix, ports=SETTLE_PORTS):
    """A start state moved into an instance: every net gets the prefix
    (for example 'xlane.xrx.') except those the parent passes in by port,
    which keep their top-level name."""
    return {(name if name in ports else prefix + name): volts for name, volts in state.items()}


def front_state(env, folder, prefix=""):
    """Settled nets of rx_bias and rx_fwdclk, from a short run of the real blocks.

    The bias filter, V_M and the duty corrector of the forwarded-clock
    receiver settle over nanoseconds, which would cost a long transient in
    every deck that holds them. They are run here alone, with the forwarded
    clock running, and their end state becomes the other decks' initial
    conditions. The operating point is not used because it fails at
    ss_cold. The state is nested under prefix for the deck that uses it."""
    vdd = env["vdd"]
    clocks = (pulse("Vfckp", "fcp", 2 * UI, T0, vdd)
              + pulse("Vfckn", "fcn", 2 * UI, T0 + UI, vdd))
    deck = render(ROOT / "benches" / "model" / "settle.sp",
                  HEADER=env["SIGNOFF_HEADER"], NETLIST=env["SIGNOFF_NETLIST"], ROOT=ROOT,
                  RAMP=f"{RAMP:.4e}", CLOCKS=clocks, STOP=f"{SETTLE_STOP:.4e}",
                  KEEP=f"{SETTLE_STOP - SETTLE_KEEP:.4e}")
    log, cpu = simulate(deck, folder, "settle")
    columns = ngspice.read_wrdata(Path(folder) / "settle.txt")
    if columns["time"][-1] < SETTLE_STOP * 0.999:
        raise ExtractError(f"the start-state run stopped at {columns['time'][-1]:.4e} s")
    state = end_state(columns, ("xbias", "xfwd", "iref", "vbn"))
    for net in ("iref", "vbn"):
        if net not in state:
            raise ExtractError(f"the start-state run has no {net}")
    return nested(state, prefix), cpu
