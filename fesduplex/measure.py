# ============================================================================
# measure.py  Bit, eye, echo and energy figures of the lane
# ============================================================================

import numbers

import numpy as np

PRBS7_PERIOD = 127


# ============================================================================
# Input checks
# ============================================================================

def _number(value, name):
    if isinstance(value, (bool, np.bool_)) or not isinstance(value, numbers.Real):
        raise ValueError(f"{name} must be a real number, got {value!r}")
    value = float(value)
    if not np.isfinite(value):
        raise ValueError(f"{name} must be finite, got {value}")
    return value


def _positive(value, name):
    value = _number(value, name)
    if value <= 0:
        raise ValueError(f"{name} must be positive, got {value}")
    return value


def _count(value, name):
    if isinstance(value, (bool, np.bool_)) or not isinstance(value, numbers.Integral):
        raise ValueError(f"{name} must be an integer, got {value!r}")
    if value < 1:
        raise ValueError(f"{name} must be at least 1, got {value}")
    return int(value)


def _array(values, name):
    if values is None:
        raise ValueError(f"{name} is missing")
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} must be numeric") from error
    if array.ndim != 1 or array.size == 0:
        raise ValueError(f"{name} must be a non-empty 1-D array")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds NaN or infinite values")
    return array


def _waveform(time, wave, name="wave"):
    time = _array(time, "time")
    wave = _array(wave, name)
    if time.size != wave.size:
        raise ValueError(f"time has {time.size} points but {name} has {wave.size}")
    if time.size < 2:
        raise ValueError(f"{name} needs at least two points")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time must be strictly increasing")
    return time, wave


def _bits(values, name):
    if values is None:
        raise ValueError(f"{name} is missing")
    array = np.asarray(values)
    if array.ndim != 1 or array.size == 0:
        raise ValueError(f"{name} must be a non-empty 1-D array of bits")
    if array.dtype != bool and not np.issubdtype(array.dtype, np.number):
        raise ValueError(f"{name} must hold 0 and 1 only")
    if not np.all((array == 0) | (array == 1)):
        raise ValueError(f"{name} must hold 0 and 1 only")
    return array.astype(np.uint8)


def _inside(time, first, last, what):
    # Allow one part in 1e9 of the record so that start + n*ui landing on the
    # last sample does not trip on rounding
    slack = 1e-9 * (time[-1] - time[0])
    if first < time[0] - slack or last > time[-1] + slack:
        raise ValueError(f"{what} [{first:.6g}, {last:.6g}] lies outside the waveform "
                         f"[{time[0]:.6g}, {time[-1]:.6g}]")


def _window(time, wave, t0, t1):
    t0 = _number(t0, "t0")
    t1 = _number(t1, "t1")
    if t1 <= t0:
        raise ValueError(f"empty window: t1 {t1:.6g} is not after t0 {t0:.6g}")
    _inside(time, t0, t1, "window")
    inner = (time > t0) & (time < t1)
    ends = np.interp([t0, t1], time, wave)
    times = np.concatenate(([t0], time[inner], [t1]))
    values = np.concatenate(([ends[0]], wave[inner], [ends[1]]))
    return times, values


# ============================================================================
# Pattern and checker
# ============================================================================

def prbs7(count, state=0x7F):
    """PRBS7 (x^7 + x^6 + 1) in Fibonacci form, as uint8 bits.

    Bit 6 of state is tap 7 and bit 5 is tap 6. Each bit out is tap 7 XOR
    tap 6, which is also shifted in at bit 0, so the sequence follows
    b[n] = b[n-6] XOR b[n-7]. The period is 127 with 64 ones."""
    count = _count(count, "count")
    if isinstance(state, (bool, np.bool_)) or not isinstance(state, numbers.Integral):
        raise ValueError(f"state must be an integer, got {state!r}")
    if not 1 <= state <= 0x7F:
        raise ValueError(f"state must be a nonzero 7-bit value, got {state:#x}")

    register = int(state)
    period = np.empty(PRBS7_PERIOD, dtype=np.uint8)
    for index in range(PRBS7_PERIOD):
        bit = ((register >> 6) ^ (register >> 5)) & 1
        register = ((register << 1) | bit) & 0x7F
        period[index] = bit
    return np.resize(period, count)


def compare(sent, received, min_bits=127):
    """Align received on sent and count bit errors.

    received[k] is compared with sent[k + lag]. Every lag that leaves at
    least min_bits of overlap is tried. The lag kept is the one with the
    most agreements less disagreements over its overlap. For equal overlaps
    that is the lag with the fewest errors, and a periodic alias with a
    shorter overlap can never hide errors that fall outside it. On a tie,
    which a periodic pattern such as PRBS7 gives, the smallest |lag| is
    kept, and the positive one when +lag and -lag tie.

    Returns dict(errors, bits, lag) with errors and bits over the whole
    overlap at that lag."""
    sent = _bits(sent, "sent")
    received = _bits(received, "received")
    min_bits = _count(min_bits, "min_bits")

    count_sent = sent.size
    count_received = received.size
    lags = np.arange(-(count_received - 1), count_sent)
    overlap = np.minimum(count_received, count_sent - lags) - np.maximum(0, -lags)
    usable = overlap >= min_bits
    if not usable.any():
        raise ValueError(f"no lag leaves {min_bits} bits of overlap "
                         f"({count_sent} sent, {count_received} received)")

    # Correlation of the +-1 sequences by FFT
    size = 1 << int(np.ceil(np.log2(count_sent + count_received)))
    spectrum = (np.fft.rfft(2.0 * sent - 1.0, size)
                * np.conj(np.fft.rfft(2.0 * received - 1.0, size)))
    correlation = np.rint(np.fft.irfft(spectrum, size)[lags % size]).astype(np.int64)

    score = np.where(usable, correlation, np.iinfo(np.int64).min)
    tied = np.flatnonzero(score == score.max())
    order = 2 * np.abs(lags[tied]) + (lags[tied] < 0)
    lag = int(lags[tied[np.argmin(order)]])

    first = max(0, -lag)
    last = min(count_received, count_sent - lag)
    errors = np.count_nonzero(received[first:last] != sent[first + lag:last + lag])
    return dict(errors=int(errors), bits=int(last - first), lag=lag)


# ============================================================================
# Waveform figures
# ============================================================================

def sample(time, wave, instants, threshold):
    """Bits (uint8) of wave at the instants, 1 where the linearly
    interpolated value is above threshold."""
    time, wave = _waveform(time, wave)
    instants = _array(instants, "instants")
    threshold = _number(threshold, "threshold")
    _inside(time, instants.min(), instants.max(), "instants")
    return (np.interp(instants, time, wave) > threshold).astype(np.uint8)


def _crossing(grid, margin, outside, inside):
    share = margin[outside] / (margin[outside] - margin[inside])
    return float(grid[outside] + share * (grid[inside] - grid[outside]))


def eye(time, wave, ui, start, bits, threshold=0.0, phases=64):
    """Eye of wave against the known bits.

    Bit k occupies [start + k*ui, start + (k+1)*ui) and is read at
    start + (k + phase)*ui for phases points from phase 0 to 1 inclusive.
    The opening at a phase is the lowest one less the highest zero. height
    is the largest opening and best_phase_ui its phase. A negative height
    means the eye is closed.

    The eye counts as open at a phase when the ones are above threshold and
    the zeros below it. width_ui spans the open phases next to the best one,
    with the edges interpolated linearly. Phases 0 and 1 are hard ends and
    the eye never wraps across them. A closed best phase gives width 0 with
    both edges at the best phase.

    time, ui and start share one unit (seconds from ngspice)."""
    time, wave = _waveform(time, wave)
    ui = _positive(ui, "ui")
    start = _number(start, "start")
    threshold = _number(threshold, "threshold")
    bits = _bits(bits, "bits")
    phases = _count(phases, "phases")
    if phases < 2:
        raise ValueError("phases must be at least 2 to cover both ends of the UI")
    if bits.min() == bits.max():
        raise ValueError("bits must hold both ones and zeros")
    _inside(time, start, start + bits.size * ui, "eye window")

    return eye_union([(time, wave, start, bits)], ui, threshold, phases)


def peak_to_peak(time, wave, t0, t1):
    """Largest less smallest value of wave over [t0, t1], window ends
    interpolated."""
    time, wave = _waveform(time, wave)
    _, values = _window(time, wave, t0, t1)
    return float(values.max() - values.min())


def energy_pj_per_bit(time, current, vdd, t0, t1, bits):
    """Supply energy over [t0, t1] in pJ per bit, time in s and current in A.

    current is the current drawn from the supply, positive when it delivers
    power. ngspice reports a voltage source's current negative in that case,
    so the caller must flip its sign. A negative total raises for that
    reason."""
    time, current = _waveform(time, current, "current")
    vdd = _positive(vdd, "vdd")
    bits = _count(bits, "bits")

    times, values = _window(time, current, t0, t1)
    charge = float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times)))
    if charge < 0:
        raise ValueError("net supply current is negative, so its sign was probably "
                         "not flipped from ngspice's convention")
    return vdd * charge * 1e12 / bits


def sampling_margin_ps(eye_result, sample_phase_ui, ui):
    """Distance in ps from the sampling phase to the nearer eye edge,
    negative outside the eye. ui is in seconds, as passed to eye()."""
    try:
        left = _number(eye_result["left_ui"], "left_ui")
        right = _number(eye_result["right_ui"], "right_ui")
    except (TypeError, KeyError, IndexError) as error:
        raise ValueError("eye_result must be a result of eye() with left_ui and right_ui") from error
    if right < left:
        raise ValueError(f"eye edges are swapped: left {left} is after right {right}")
    phase = _number(sample_phase_ui, "sample_phase_ui")
    ui = _positive(ui, "ui")

    # A UI above 1 us can only be a value given in ps by mistake
    if ui > 1e-6:
        raise ValueError(f"ui must be in seconds, got {ui}")
    return min(phase - left, right - phase) * ui * 1e12


def echo_percent(residual_pp, sub_gain, pad_swing_pp):
    """Residual echo referred to the pad, in percent of the own pad swing."""
    residual_pp = _number(residual_pp, "residual_pp")
    if residual_pp < 0:
        raise ValueError(f"residual_pp must not be negative, got {residual_pp}")
    sub_gain = _positive(sub_gain, "sub_gain")
    pad_swing_pp = _positive(pad_swing_pp, "pad_swing_pp")
    return 100.0 * residual_pp / (sub_gain * pad_swing_pp)


# ============================================================================
# Edge timing
# ============================================================================

def _first_crossing(times, values, level, after):
    """First time at or after `after` at which values rises through level."""
    above = values >= level
    hits = np.flatnonzero(~above[:-1] & above[1:])
    hits = hits[times[hits + 1] >= after]
    if hits.size == 0:
        return None
    index = hits[0]
    share = (level - values[index]) / (values[index + 1] - values[index])
    return float(max(times[index] + share * (times[index + 1] - times[index]), after))


def edge_timing(time, wave, t0, t1, rising, band=0.05):
    """20-80% time and settling time of one edge inside [t0, t1].

    The wave must rest on its old level at t0 and on its new level at t1,
    which are taken as the 0% and 100% points. The 20%, 50% and 80% times
    are the first crossings of those levels. settle is the time from the
    50% crossing until the wave stays within band times the swing of its
    new level. Raises when the edge has the other polarity, when the swing
    is nil, or when the wave leaves the band in the last quarter of the
    window, because then t1 does not show the settled level.

    Returns dict(t20_80, settle, t50, swing), times in the unit of time."""
    time, wave = _waveform(time, wave)
    band = _positive(band, "band")
    if band >= 0.5:
        raise ValueError(f"band must be below 0.5 of the swing, got {band}")
    times, values = _window(time, wave, t0, t1)
    start, end = float(values[0]), float(values[-1])
    swing = end - start
    scale = max(float(np.max(np.abs(values))), 1e-30)
    if abs(swing) <= 1e-6 * scale:
        raise ValueError("the wave holds no edge: its levels at t0 and t1 are equal")
    if (swing > 0) != bool(rising):
        kind = "rising" if rising else "falling"
        raise ValueError(f"asked for a {kind} edge, but the wave goes from {start:.6g} to {end:.6g}")

    # Normalised so that the edge rises from 0 to 1
    norm = (values - start) / swing
    t20 = _first_crossing(times, norm, 0.2, times[0])
    t50 = _first_crossing(times, norm, 0.5, times[0])
    t80 = None if t20 is None else _first_crossing(times, norm, 0.8, t20)
    if t20 is None or t50 is None or t80 is None:
        raise ValueError("the edge does not cross its 20%, 50% and 80% levels inside the window")

    # Last excursion outside the band, then the instant it comes back in
    error = np.abs(norm - 1.0)
    outside = np.flatnonzero((error > band) & (times >= t50))
    last = outside[-1]
    if times[last] >= times[0] + 0.75 * (times[-1] - times[0]):
        raise ValueError("the wave has not settled within the band by t1")
    share = (error[last] - band) / (error[last] - error[last + 1])
    settled = times[last] + share * (times[last + 1] - times[last])
    return dict(t20_80=float(t80 - t20), settle=float(max(settled, t50) - t50),
                t50=t50, swing=float(swing))


# ============================================================================
# Eye over several runs
# ============================================================================

def eye_union(records, ui, threshold=0.0, phases=64):
    """Eye of several waveforms folded onto one UI, as eye() gives for one.

    records is a list of (time, wave, start, bits), each read as eye()
    reads its arguments. At each phase the lowest one and the highest zero
    are taken over every record, so the result is never more open than the
    eye of any one record."""
    if not isinstance(records, (list, tuple)) or len(records) == 0:
        raise ValueError("records must be a non-empty list of (time, wave, start, bits)")
    ui = _positive(ui, "ui")
    threshold = _number(threshold, "threshold")
    phases = _count(phases, "phases")
    if phases < 2:
        raise ValueError("phases must be at least 2 to cover both ends of the UI")

    grid = np.linspace(0.0, 1.0, phases)
    lowest_one = np.full(phases, np.inf)
    highest_zero = np.full(phases, -np.inf)
    for number, record in enumerate(records):
        if not isinstance(record, (list, tuple)) or len(record) != 4:
            raise ValueError(f"record {number} must be (time, wave, start, bits)")
        time, wave = _waveform(record[0], record[1], f"wave of record {number}")
        start = _number(record[2], f"start of record {number}")
        bits = _bits(record[3], f"bits of record {number}")
        _inside(time, start, start + bits.size * ui, f"eye window of record {number}")
        ones = bits == 1
        for index, phase in enumerate(grid):
            values = np.interp(start + (np.arange(bits.size) + phase) * ui, time, wave)
            if ones.any():
                lowest_one[index] = min(lowest_one[index], values[ones].min())
            if (~ones).any():
                highest_zero[index] = max(highest_zero[index], values[~ones].max())
    if not (np.isfinite(lowest_one[0]) and np.isfinite(highest_zero[0])):
        raise ValueError("the records must hold both ones and zeros")

    opening = lowest_one - highest_zero
    best = int(np.argmax(opening))
    margin = np.minimum(lowest_one - threshold, threshold - highest_zero)

    left = right = float(grid[best])
    if margin[best] > 0:
        low = best
        while low > 0 and margin[low - 1] > 0:
            low -= 1
        high = best
        while high < phases - 1 and margin[high + 1] > 0:
            high += 1
        left = float(grid[0]) if low == 0 else _crossing(grid, margin, low - 1, low)
        right = float(grid[-1]) if high == phases - 1 else _crossing(grid, margin, high + 1, high)

    return dict(height=float(opening[best]), width_ui=right - left,
                best_phase_ui=float(grid[best]), left_ui=left, right_ui=right)


# ============================================================================
# Charge of a driven pin
# ============================================================================

def pullup_charge(time, source, current, t0, t1):
    """Charge in C that a CMOS buffer's pull-up would deliver in place of an
    ideal source, over [t0, t1].

    source is the source's own voltage and current what it delivers into its
    pin, positive out of the source. The pull-up conducts from the start of
    each rising edge to the start of the next falling one, so the current is
    integrated over those spans only. A negative total raises, because a pin
    that is charged on the rising edge draws positive charge there, and the
    sign of ngspice's source current was probably not flipped."""
    time, source = _waveform(time, source, "source")
    time, current = _waveform(time, current, "current")
    low, high = float(source.min()), float(source.max())
    times, volts = _window(time, source, t0, t1)
    _, amps = _window(time, current, t0, t1)

    # Pull-up state of each interval
    step = np.diff(volts)
    still = 1e-6 * max(high - low, 1e-12)
    state = np.empty(step.size, dtype=bool)
    level = volts[0] > (low + high) / 2
    for index, change in enumerate(step):
        if change > still:
            level = True
        elif change < -still:
            level = False
        state[index] = level

    pieces = 0.5 * (amps[1:] + amps[:-1]) * np.diff(times)
    charge = float(np.sum(pieces[state]))
    if charge < 0:
        raise ValueError("the pull-up charge is negative, so the source current's sign was "
                         "probably not flipped from ngspice's convention")
    return charge


# ============================================================================
# Delay line by code
# ============================================================================

def delay_steps(codes, delays):
    """Range, steps and monotonicity of a delay line measured at every code.

    codes must run up by one from the first; delays are in seconds, one per
    code. A step is the delay at a code less the delay at the code below.

    Returns dict(range_s, step_max_s, step_min_s, code_max, code_min,
    monotonic, steps_s), where code_max and code_min are the upper codes of
    the largest and smallest steps."""
    if codes is None:
        raise ValueError("codes is missing")
    codes = list(codes)
    for code in codes:
        if isinstance(code, (bool, np.bool_)) or not isinstance(code, numbers.Integral) or code < 0:
            raise ValueError(f"codes must be integers from 0, got {code!r}")
    delays = _array(delays, "delays")
    if len(codes) != delays.size:
        raise ValueError(f"{len(codes)} codes but {delays.size} delays")
    if len(codes) < 2:
        raise ValueError("a step needs at least two codes")
    if any(later != earlier + 1 for earlier, later in zip(codes, codes[1:])):
        raise ValueError("codes must run up by one with none missing")

    # Delays above 1 us can only be figures given in ps by mistake
    if np.max(np.abs(delays)) > 1e-6:
        raise ValueError("delays must be in seconds")
    steps = np.diff(delays)
    top, bottom = int(np.argmax(steps)), int(np.argmin(steps))
    return {"range_s": float(delays[-1] - delays[0]),
            "step_max_s": float(steps[top]), "step_min_s": float(steps[bottom]),
            "code_max": codes[top + 1], "code_min": codes[bottom + 1],
            "monotonic": bool(np.all(steps > 0)),
            "steps_s": steps}


def delay_line_misses(summary, step_limit, range_limit):
    """Names of the delay-line limits that a delay_steps() summary misses."""
    try:
        step_max = _number(summary["step_max_s"], "step_max_s")
        span = _number(summary["range_s"], "range_s")
        monotonic = summary["monotonic"]
    except (TypeError, KeyError) as error:
        raise ValueError("summary must be a result of delay_steps()") from error
    step_limit = _positive(step_limit, "step_limit")
    range_limit = _positive(range_limit, "range_limit")
    if max(step_limit, range_limit) > 1e-6:
        raise ValueError("limits must be in seconds")
    misses = []
    if step_max > step_limit:
        misses.append("step")
    if monotonic is not True:
        misses.append("monotonic")
    if span < range_limit:
        misses.append("range")
    return misses
