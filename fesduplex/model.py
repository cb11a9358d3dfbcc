# ============================================================================
# model.py  Pulse-response model of the lane, both directions
# ============================================================================

import math
import numbers
import zipfile
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from fesduplex import channel, measure, stateye

# ============================================================================
# Conventions
# ============================================================================
# A pulse starts at the launch of its bit and is sampled every dt. Every
# source is taken as symmetric about its own mid level, so bit b enters as
# the symbol s = 2b - 1 times half its pulse, and a quiet source as s = 0.
# The slicer decides 1 when its input exceeds offset + vos * vos_step.

UI              = 62.5e-12
SAMPLES_PER_UI  = 32
PK_CODES        = tuple(range(16))
REP_LIMIT       = 63
DLY_LIMIT       = 127
VOS_LIMIT       = 63
SEG_DEFAULT     = 0xFF
FORMAT          = "fesduplex-model-2"

PULSES = ("far_sub", "echo_quiet_sub", "next_sub", "fext_sub",
          "own_far", "far_return", "next_far", "fext_far")

# Limits that catch a figure given in the wrong unit (mV for V, ps for s)
SCALAR_RANGES = {
    "vdd":          (0.4, 1.2, "V"),
    "ui":           (10e-12, 1e-9, "s"),
    "dt":           (0.1e-12, 100e-12, "s"),
    "noise_rms":    (0.0, 0.1, "V"),
    "offset_sigma": (0.0, 0.2, "V"),
    "jitter_rms":   (0.0, 5e-12, "s"),
}
VOS_STEP_RANGE  = (1e-5, 0.02)        # |V| per LSB
PULSE_LIMIT_V   = 2.0
GAIN_LIMIT      = 100.0
DELAY_LIMIT_S   = (-1e-9, 2e-9)
OFFSET_LIMIT_V  = 0.2
CURVE_POINTS    = 5


class ModelError(Exception):
    pass


# ============================================================================
# Input checks
# ============================================================================

def _real(value, name, low=None, high=None, unit=""):
    if isinstance(value, (bool, np.bool_)) or not isinstance(value, numbers.Real):
        raise ModelError(f"{name} must be a real number, got {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise ModelError(f"{name} is {value}, not a finite number")
    if low is not None and not low <= value <= high:
        raise ModelError(f"{name} = {value:.4g} {unit} lies outside {low:.4g} to {high:.4g} {unit}, "
                         f"so it is probably in the wrong unit")
    return value


def _integer(value, name, low, high):
    if isinstance(value, (bool, np.bool_)) or not isinstance(value, numbers.Integral):
        raise ModelError(f"{name} must be an integer, got {value!r}")
    if not low <= value <= high:
        raise ModelError(f"{name} = {value} lies outside {low}..{high}")
    return int(value)


def _vector(value, name, dtype=float, minimum=2):
    if value is None:
        raise ModelError(f"{name} is missing")
    try:
        array = np.array(value, dtype=dtype)
    except (TypeError, ValueError) as error:
        raise ModelError(f"{name} must be numeric") from error
    if array.ndim != 1:
        raise ModelError(f"{name} must be 1-D, got shape {array.shape}")
    if array.size < minimum:
        raise ModelError(f"{name} has {array.size} points, fewer than {minimum}")
    if not np.all(np.isfinite(array)):
        raise ModelError(f"{name} holds NaN or infinite values")
    array.setflags(write=False)
    return array


def _pulse(value, name, samples_per_ui):
    array = _vector(value, name, minimum=4 * samples_per_ui)
    peak = float(np.max(np.abs(array)))
    if peak > PULSE_LIMIT_V:
        raise ModelError(f"{name} reaches {peak:.4g} V, more than {PULSE_LIMIT_V} V, "
                         f"so it is probably not in volts")
    return array


def _table(value, name, low, high, ends):
    if not isinstance(value, dict) or not value:
        raise ModelError(f"{name} must be a non-empty dict keyed by code")
    table = {}
    for key, entry in value.items():
        table[_integer(key, f"{name} code", low, high)] = entry
    missing = [code for code in ends if code not in table]
    if missing:
        raise ModelError(f"{name} lacks code(s) {missing}, which the model needs as range ends")
    return dict(sorted(table.items()))


# ============================================================================
# Parameters
# ============================================================================

@dataclass(eq=False)
class Parameters:
    """Block figures of one corner. Pulses are in V on the dt grid."""
    corner:         str
    vdd:            float
    ui:             float
    dt:             float
    far_sub:        np.ndarray
    echo_sub:       dict
    echo_quiet_sub: np.ndarray
    next_sub:       np.ndarray
    fext_sub:       np.ndarray
    amp_freq:       np.ndarray
    amp_h:          dict
    amp_dc_in:      np.ndarray
    amp_dc_out:     dict
    own_far:        np.ndarray
    far_return:     np.ndarray
    next_far:       np.ndarray
    fext_far:       np.ndarray
    cks_delay:      dict
    noise_rms:      float
    offset_sigma:   float
    vos_step:       float
    jitter_rms:     float
    notes:          str = ""
    offsets_v:      tuple = ()
    _cache:         dict = field(default_factory=dict, init=False, repr=False)

    def __post_init__(self):
        if not isinstance(self.corner, str) or not self.corner.strip():
            raise ModelError("corner must be a non-empty string")
        if not isinstance(self.notes, str):
            raise ModelError("notes must be a string")
        for name, (low, high, unit) in SCALAR_RANGES.items():
            setattr(self, name, _real(getattr(self, name), name, low, high, unit))
        self.vos_step = _real(self.vos_step, "vos_step")
        if not VOS_STEP_RANGE[0] <= abs(self.vos_step) <= VOS_STEP_RANGE[1]:
            raise ModelError(f"|vos_step| = {abs(self.vos_step):.4g} V lies outside "
                             f"{VOS_STEP_RANGE[0]:.4g} to {VOS_STEP_RANGE[1]:.4g} V")

        # Time grid
        ratio = self.ui / self.dt
        if abs(ratio - round(ratio)) > 1e-6 * ratio or round(ratio) < 4:
            raise ModelError(f"ui / dt = {ratio:.6g} must be a whole number of at least 4")
        self.samples_per_ui = int(round(ratio))

        # Pulses
        for name in PULSES:
            setattr(self, name, _pulse(getattr(self, name), name, self.samples_per_ui))
        echo = _table(self.echo_sub, "echo_sub", 0, REP_LIMIT, (0, REP_LIMIT))
        self.echo_sub = {code: _pulse(pulse, f"echo_sub[{code}]", self.samples_per_ui)
                         for code, pulse in echo.items()}

        # Amplifier
        self.amp_freq = _vector(self.amp_freq, "amp_freq")
        if np.any(np.diff(self.amp_freq) <= 0) or self.amp_freq[0] < 0:
            raise ModelError("amp_freq must be non-negative and strictly increasing")
        if self.amp_freq[0] > 1e9:
            raise ModelError(f"amp_freq starts at {self.amp_freq[0]:.4g} Hz, above 1 GHz, "
                             f"so the gain near DC is unknown")
        if self.amp_freq[-1] < 2 / self.ui:
            raise ModelError(f"amp_freq ends at {self.amp_freq[-1]:.4g} Hz, below 2/ui = "
                             f"{2 / self.ui:.4g} Hz")
        gains = _table(self.amp_h, "amp_h", 0, PK_CODES[-1], PK_CODES)
        self.amp_h = {}
        for code, gain in gains.items():
            gain = _vector(gain, f"amp_h[{code}]", dtype=complex)
            if gain.size != self.amp_freq.size:
                raise ModelError(f"amp_h[{code}] has {gain.size} points but amp_freq has "
                                 f"{self.amp_freq.size}")
            if np.max(np.abs(gain)) > GAIN_LIMIT:
                raise ModelError(f"amp_h[{code}] exceeds a gain of {GAIN_LIMIT}, so it is "
                                 f"probably in dB")
            self.amp_h[code] = gain

        # Large-signal transfer
        self.amp_dc_in = _vector(self.amp_dc_in, "amp_dc_in", minimum=CURVE_POINTS)
        if np.any(np.diff(self.amp_dc_in) <= 0) or not self.amp_dc_in[0] < 0 < self.amp_dc_in[-1]:
            raise ModelError("amp_dc_in must be strictly increasing and span zero")
        curves = _table(self.amp_dc_out, "amp_dc_out", 0, PK_CODES[-1], PK_CODES)
        self.amp_dc_out = {}
        for code, curve in curves.items():
            curve = _vector(curve, f"amp_dc_out[{code}]", minimum=CURVE_POINTS)
            if curve.size != self.amp_dc_in.size:
                raise ModelError(f"amp_dc_out[{code}] has {curve.size} points but amp_dc_in has "
                                 f"{self.amp_dc_in.size}")
            if np.max(np.abs(curve)) > PULSE_LIMIT_V:
                raise ModelError(f"amp_dc_out[{code}] exceeds {PULSE_LIMIT_V} V, so it is "
                                 f"probably not in volts")
            if np.any(np.diff(curve) < 0):
                raise ModelError(f"amp_dc_out[{code}] falls somewhere, so it is no transfer "
                                 f"curve of the amplifier")
            if np.interp(0.0, self.amp_dc_in, np.gradient(curve, self.amp_dc_in)) <= 0:
                raise ModelError(f"amp_dc_out[{code}] has no gain at zero")
            self.amp_dc_out[code] = curve

        # Clock delay against the data
        delays = _table(self.cks_delay, "cks_delay", 0, DLY_LIMIT, (0, DLY_LIMIT))
        self.cks_delay = {code: _real(value, f"cks_delay[{code}]", *DELAY_LIMIT_S, "s")
                          for code, value in delays.items()}

        # Explicit slicer offsets (even, odd)
        offsets = tuple(self.offsets_v)
        if len(offsets) not in (0, 2):
            raise ModelError(f"offsets_v must be empty or (even, odd), got {len(offsets)} values")
        self.offsets_v = tuple(_real(value, "offsets_v", -OFFSET_LIMIT_V, OFFSET_LIMIT_V, "V")
                               for value in offsets)
        self._cache = {}

    # ------------------------------------------------------------------------
    # File
    # ------------------------------------------------------------------------

    def save(self, path):
        arrays = {"format": np.array(FORMAT), "corner": np.array(self.corner),
                  "notes": np.array(self.notes)}
        for name in list(SCALAR_RANGES) + ["vos_step"]:
            arrays[name] = np.array(getattr(self, name))
        for name in PULSES:
            arrays[name] = getattr(self, name)
        arrays["echo_codes"] = np.array(list(self.echo_sub), dtype=int)
        arrays["echo_sub"] = _stack(list(self.echo_sub.values()))
        arrays["echo_lengths"] = np.array([len(pulse) for pulse in self.echo_sub.values()])
        arrays["amp_freq"] = self.amp_freq
        arrays["amp_h"] = np.stack([self.amp_h[code] for code in PK_CODES])
        arrays["amp_dc_in"] = self.amp_dc_in
        arrays["amp_dc_out"] = np.stack([self.amp_dc_out[code] for code in PK_CODES])
        arrays["cks_codes"] = np.array(list(self.cks_delay), dtype=int)
        arrays["cks_delay"] = np.array(list(self.cks_delay.values()))
        arrays["offsets_v"] = np.array(self.offsets_v, dtype=float)
        with open(path, "wb") as handle:
            np.savez(handle, **arrays)

    @classmethod
    def load(cls, path):
        path = Path(path)
        if not path.is_file():
            raise ModelError(f"no Parameters file at {path}")
        try:
            with np.load(path, allow_pickle=False) as archive:
                content = {name: archive[name] for name in archive.files}
        except (OSError, ValueError, EOFError, zipfile.BadZipFile) as error:
            raise ModelError(f"{path} is not a readable Parameters file: {error}") from error

        needed = (["format", "corner", "notes", "vos_step", "echo_codes", "echo_sub",
                   "echo_lengths", "amp_freq", "amp_h", "amp_dc_in", "amp_dc_out", "cks_codes",
                   "cks_delay", "offsets_v"]
                  + list(SCALAR_RANGES) + list(PULSES))
        missing = [name for name in needed if name not in content]
        if missing:
            raise ModelError(f"{path} lacks {', '.join(missing)}")
        if str(content["format"]) != FORMAT:
            raise ModelError(f"{path} is format {content['format']!s}, not {FORMAT}")

        def scalar(name):
            value = content[name]
            if value.shape != ():
                raise ModelError(f"{path}: {name} must be a single value, got shape {value.shape}")
            return value.item()

        echo_codes, echo_rows = content["echo_codes"], content["echo_sub"]
        lengths = content["echo_lengths"]
        if echo_rows.ndim != 2 or echo_codes.ndim != 1 or len(echo_codes) != len(echo_rows) \
                or lengths.shape != echo_codes.shape:
            raise ModelError(f"{path}: echo_sub must be one row per echo code")
        if np.any(lengths < 1) or np.any(lengths > echo_rows.shape[1]):
            raise ModelError(f"{path}: echo_lengths do not fit echo_sub")
        amp_h = content["amp_h"]
        if amp_h.ndim != 2 or amp_h.shape[0] != len(PK_CODES):
            raise ModelError(f"{path}: amp_h must have one row for each of the "
                             f"{len(PK_CODES)} pk codes, got shape {amp_h.shape}")
        amp_dc_out = content["amp_dc_out"]
        if amp_dc_out.ndim != 2 or amp_dc_out.shape[0] != len(PK_CODES):
            raise ModelError(f"{path}: amp_dc_out must have one row for each of the "
                             f"{len(PK_CODES)} pk codes, got shape {amp_dc_out.shape}")
        cks_codes, cks_values = content["cks_codes"], content["cks_delay"]
        if cks_codes.ndim != 1 or cks_codes.shape != cks_values.shape:
            raise ModelError(f"{path}: cks_codes and cks_delay must be equal 1-D arrays")

        return cls(
            corner=str(content["corner"]), notes=str(content["notes"]),
            **{name: scalar(name) for name in list(SCALAR_RANGES) + ["vos_step"]},
            **{name: content[name] for name in PULSES},
            echo_sub={int(code): row[:length] for code, row, length
                      in zip(echo_codes, echo_rows, lengths)},
            amp_freq=content["amp_freq"],
            amp_h={code: amp_h[code] for code in PK_CODES},
            amp_dc_in=content["amp_dc_in"],
            amp_dc_out={code: amp_dc_out[code] for code in PK_CODES},
            cks_delay={int(code): value.item() for code, value in zip(cks_codes, cks_values)},
            offsets_v=tuple(content["offsets_v"].tolist()))

    # ------------------------------------------------------------------------
    # Derived figures
    # ------------------------------------------------------------------------

    def sample_time(self, dly):
        """Even slicer clock edge after the launch of the far bit it samples, in s."""
        dly = _integer(dly, "dly", 0, DLY_LIMIT)
        codes = np.array(list(self.cks_delay))
        return float(np.interp(dly, codes, list(self.cks_delay.values())))

    def dly_step(self, dly):
        """Local step of the clock delay at dly, in s."""
        upper = min(dly + 1, DLY_LIMIT)
        return abs(self.sample_time(upper) - self.sample_time(upper - 1))


def _stack(pulses):
    length = max(len(pulse) for pulse in pulses)
    rows = np.zeros((len(pulses), length))
    for index, pulse in enumerate(pulses):
        rows[index, :len(pulse)] = pulse
    return rows


# ============================================================================
# Codes and end inputs
# ============================================================================

THERMOMETER = tuple((1 << count) - 1 for count in range(9))


@dataclass(frozen=True)
class Codes:
    seg:      int = SEG_DEFAULT
    rep:      int = 32
    pk:       int = 8
    dly:      int = 64
    vos_even: int = 0
    vos_odd:  int = 0

    def __post_init__(self):
        _integer(self.seg, "seg", 0, 0xFF)
        if self.seg not in THERMOMETER:
            raise ModelError(f"seg = {self.seg:#04x} is not a thermometer code")
        _integer(self.rep, "rep", 0, REP_LIMIT)
        _integer(self.pk, "pk", 0, PK_CODES[-1])
        _integer(self.dly, "dly", 0, DLY_LIMIT)
        _integer(self.vos_even, "vos_even", -VOS_LIMIT, VOS_LIMIT)
        _integer(self.vos_odd, "vos_odd", -VOS_LIMIT, VOS_LIMIT)


@dataclass
class EndInput:
    """One tclk cycle of one end: tx_bits d0 first in time."""
    tx_bits:       tuple = (0,) * 8
    quiet:         bool = False
    replica_quiet: bool = False
    codes:         Codes = field(default_factory=Codes)


def _default_segments(codes):
    if codes.seg != SEG_DEFAULT:
        raise ModelError(f"seg = {codes.seg:#04x}: the model carries pulses at the default "
                         f"segment code {SEG_DEFAULT:#04x} only")


# ============================================================================
# Pulses at the slicer input
# ============================================================================

SOURCES = ("far", "echo", "echo_quiet", "replica", "next", "fext")


def echo_at(params, rep):
    """Sub-node echo pulse at a replica code, linear in rep between the
    extracted codes. rep may be fractional."""
    rep = _real(rep, "rep", 0, REP_LIMIT)
    return _interpolate_rows(list(params.echo_sub), _stack(list(params.echo_sub.values())), rep)


def _interpolate_rows(codes, rows, rep):
    index = int(np.clip(np.searchsorted(codes, rep, side="right") - 1, 0, len(codes) - 2))
    weight = (rep - codes[index]) / (codes[index + 1] - codes[index])
    return (1 - weight) * rows[index] + weight * rows[index + 1]


def _transfer(params, pk, size):
    key = ("transfer", pk, size)
    if key not in params._cache:
        freqs = np.fft.rfftfreq(size, params.dt)
        table = params.amp_freq
        gain = params.amp_h[pk]
        angle = np.unwrap(np.angle(gain))
        magnitude = np.interp(freqs, table, np.abs(gain))
        phase = np.interp(freqs, table, angle)

        # Beyond the last AC point the phase goes on at the last group delay
        # and the gain falls to zero at twice that frequency on a cosine,
        # because a hard cut would ring through every pulse
        beyond = freqs > table[-1]
        if beyond.any():
            slope = (angle[-1] - angle[-2]) / (table[-1] - table[-2])
            excess = freqs[beyond] - table[-1]
            phase[beyond] = angle[-1] + slope * excess
            fraction = np.clip(excess / table[-1], 0.0, 1.0)
            magnitude[beyond] = abs(gain[-1]) * np.cos(0.5 * np.pi * fraction) ** 2
        params._cache[key] = magnitude * np.exp(1j * phase)
    return params._cache[key]


def _through_amp(params, pk, pulse):
    spu = params.samples_per_ui
    size = 1 << int(np.ceil(np.log2(len(pulse) + 8 * spu)))
    spectrum = np.fft.rfft(pulse, size) * _transfer(params, pk, size)
    return np.fft.irfft(spectrum, size)[:len(pulse) + 4 * spu]


# ============================================================================
# Large-signal transfer
# ============================================================================
# The amplifier compresses its large swings, which its AC run cannot show.
# The model is a Wiener model: the linear path above, then a memoryless
# curve. The curve is the DC transfer at the pk code with its input scaled
# by the slope at zero and its level at zero taken off, so that small
# signals pass as they are. Beyond the table each end goes on at its last
# slope.

def _curve(params, pk):
    key = ("curve", pk)
    if key not in params._cache:
        inputs, outputs = params.amp_dc_in, params.amp_dc_out[pk]
        slope = float(np.interp(0.0, inputs, np.gradient(outputs, inputs)))
        centre = float(np.interp(0.0, inputs, outputs))
        params._cache[key] = (slope * inputs, outputs - centre)
    return params._cache[key]


def _through_curve(grid, curve, levels):
    found = np.interp(levels, grid, curve)
    below, above = levels < grid[0], levels > grid[-1]
    if below.any():
        slope = (curve[1] - curve[0]) / (grid[1] - grid[0])
        found[below] = curve[0] + slope * (levels[below] - grid[0])
    if above.any():
        slope = (curve[-1] - curve[-2]) / (grid[-1] - grid[-2])
        found[above] = curve[-1] + slope * (levels[above] - grid[-1])
    return found


def large_signal(params, pk, levels):
    """Slicer input from the linear path's levels at a pk code, in V."""
    pk = _integer(pk, "pk", 0, PK_CODES[-1])
    levels = np.asarray(levels, dtype=float)
    return _through_curve(*_curve(params, pk), levels.reshape(-1)).reshape(levels.shape)


def worse_side(params, pk, levels):
    """large_signal made odd from its more compressed side. The statistical
    eye and the peak-distortion margins build the ones alone and mirror them
    for the zeros, so they take this one."""
    levels = np.asarray(levels, dtype=float)
    size = np.abs(levels)
    kept = np.minimum(large_signal(params, pk, size), -large_signal(params, pk, -size))
    return np.sign(levels) * kept


def _difference(first, second):
    length = max(len(first), len(second))
    return np.pad(first, (0, length - len(first))) - np.pad(second, (0, length - len(second)))


def slicer_pulse(params, pk, source, rep=None):
    """One-bit pulse of a source at the slicer input (outp - outn) at a pk code.

    source is far, echo, echo_quiet, replica, next or fext. echo is the
    residual with the replica at rep, replica is the replica's own part
    (echo less echo_quiet), and both need rep."""
    pk = _integer(pk, "pk", 0, PK_CODES[-1])
    if source not in SOURCES:
        raise ModelError(f"unknown source {source!r}; known: {', '.join(SOURCES)}")
    if source in ("echo", "replica"):
        if rep is None:
            raise ModelError(f"source {source} needs a rep code")
        rep = _real(rep, "rep", 0, REP_LIMIT)
    else:
        rep = None

    key = ("slicer", pk, source, rep)
    if key in params._cache:
        return params._cache[key]
    if source == "far":
        pulse = _through_amp(params, pk, params.far_sub)
    elif source == "echo_quiet":
        pulse = _through_amp(params, pk, params.echo_quiet_sub)
    elif source == "next":
        pulse = _through_amp(params, pk, params.next_sub)
    elif source == "fext":
        pulse = _through_amp(params, pk, params.fext_sub)
    else:
        rows_key = ("echo_rows", pk)
        if rows_key not in params._cache:
            params._cache[rows_key] = _stack([_through_amp(params, pk, row)
                                              for row in params.echo_sub.values()])
        pulse = _interpolate_rows(list(params.echo_sub), params._cache[rows_key], rep)
        if source == "replica":
            pulse = _difference(pulse, slicer_pulse(params, pk, "echo_quiet"))
    pulse.setflags(write=False)
    params._cache[key] = pulse
    return pulse


def _cursors(pulse, dt, ui, offset):
    """Half the pulse at offset + m*ui for every m inside the pulse, with m."""
    length = (len(pulse) - 1) * dt
    first = math.ceil(-offset / ui - 1e-9)
    last = math.floor((length - offset) / ui + 1e-9)
    index = np.arange(first, last + 1)
    times = np.arange(len(pulse)) * dt
    return index, 0.5 * np.interp(offset + index * ui, times, pulse, left=0.0, right=0.0)


def _cursor_grid(pulse, dt, ui, offsets):
    """Half the pulse at offsets[p] + m*ui, shape (len(offsets), m), every m
    that reaches inside the pulse for some offset."""
    offsets = np.asarray(offsets, dtype=float)
    length = (len(pulse) - 1) * dt
    first = math.ceil(-offsets.max() / ui - 1e-9)
    last = math.floor((length - offsets.min()) / ui + 1e-9)
    index = np.arange(first, last + 1)
    times = np.arange(len(pulse)) * dt
    grid = offsets[:, None] + index[None, :] * ui
    return index, 0.5 * np.interp(grid, times, pulse, left=0.0, right=0.0)


# ============================================================================
# Analytic lane
# ============================================================================

SYNTHETIC = {
    "corner":         "synthetic",
    "vdd":            0.70,
    "main_v":         0.045,      # far main cursor at subp - subn
    "isi":            0.28,       # first post-cursor over the main cursor
    "rise_ui":        0.5,        # full raised-cosine edge
    "far_delay_ui":   1.0,        # far launch to its first edge at the subtractor
    "amp_gain":       3.2,
    "peaking_step":   0.04,       # post-cursor tap of the amplifier per pk code
    "amp_limit_v":    0.0,        # tanh limit of the amplifier's output, 0 for linear
    "echo_v":         0.126,      # whole echo at subp - subn, replica quiet
    "echo_delay_ui":  0.25,       # own launch to its first edge at the subtractor
    "echo_zero_rep":  32.0,       # rep code whose replica matches the driver
    "reflection":     0.04,       # far-pad reflection over echo_v
    "tail":           0.01,       # line tail over echo_v
    "next_v":         0.003,
    "fext_v":         0.002,
    "pad_main_v":     0.25,       # our main cursor at the far end's receiver
    "return_ratio":   0.04,       # far end's own bit returned from our pad
    "noise_rms":      1.5e-3,
    "offset_sigma":   8e-3,
    "offsets_v":      (),
    "vos_step":       -2.2e-3,    # a negative code raises the threshold, as vsign = 1 does
    "jitter_rms":     0.3e-12,
    "dly_step_s":     1.5e-12,
    "centre_dly":     48,         # dly code at the far eye centre with no clock offset
    "clock_offset_s": 0.0,        # clock late against the data
    "far_dead":       False,
    "length_ui":      24,
}

REPLICA_SCALE = (0.75, 0.5 / 64)      # strength at rep 0 and per step, of the quarter scale


def _edge(time, rise):
    phase = np.clip(time / rise, -0.5, 0.5)
    return 0.5 * (1.0 + np.sin(np.pi * phase))


def _bit(time, start, rise, ui):
    return _edge(time - start, rise) - _edge(time - start - ui, rise)


def _bump(time, centre, width):
    inside = np.abs(time - centre) < width / 2
    return np.where(inside, 0.5 * (1.0 + np.cos(2 * np.pi * (time - centre) / width)), 0.0)


def _strength(rep):
    return REPLICA_SCALE[0] + REPLICA_SCALE[1] * rep


def synthetic(**figures):
    """Analytic Parameters from typed-in figures (SYNTHETIC holds the names
    and the figures of a normal lane). Raised-cosine bits stand in for the
    extracted pulses, and the amplifier is a gain G with a post-cursor tap,
    G (1 - pk * peaking_step * exp(-j 2 pi f ui)), so the tallest eye is at
    pk = isi / peaking_step. A non-zero amp_limit_v puts a curve of
    amp_limit_v tanh(x / amp_limit_v) behind it. Cases of the logic bench:

        offsets_v=(0.03, -0.03)   slicer offsets of +-30 mV
        clock_offset_s=20e-12     clock 20 ps late against the data
        isi=0.7                   eye growing with every pk code
        echo_zero_rep=90          replica too weak for any rep code
        far_dead=True             far end not sending
    """
    unknown = sorted(set(figures) - set(SYNTHETIC))
    if unknown:
        raise ModelError(f"unknown synthetic figure(s) {', '.join(unknown)}; "
                         f"known: {', '.join(SYNTHETIC)}")
    figure = dict(SYNTHETIC, **figures)
    for name, value in figure.items():
        if name not in ("corner", "offsets_v", "far_dead"):
            _real(value, name)

    ui = UI
    dt = ui / SAMPLES_PER_UI
    time = np.arange(int(figure["length_ui"] * SAMPLES_PER_UI)) * dt
    rise = figure["rise_ui"] * ui
    far_start = figure["far_delay_ui"] * ui
    echo_start = figure["echo_delay_ui"] * ui
    round_trip = 2 * channel.LINE.length * channel.LINE.delay

    # Far end at our subtractor
    channel_bit = _bit(time, far_start, rise, ui) + figure["isi"] * _bit(time, far_start + ui, rise, ui)
    far_sub = 0.0 if figure["far_dead"] else figure["main_v"]
    far_sub = far_sub * channel_bit

    # Echo: driver, far-pad reflection and line tail
    echo_v = figure["echo_v"]
    driver = echo_v * _bit(time, echo_start, rise, ui)
    reflection = figure["reflection"] * echo_v * (_bump(time, echo_start + ui + round_trip, rise)
                                                  - _bump(time, echo_start + round_trip, rise))
    after = time - echo_start - ui
    tail = figure["tail"] * echo_v * np.where(after > 0, np.exp(-after / (2 * ui)), 0.0) \
        * _edge(after, rise)
    quiet = driver + reflection + tail
    needed = _strength(figure["echo_zero_rep"])
    echo_sub = {code: driver * (1 - _strength(code) / needed) + reflection + tail
                for code in (0, 32, REP_LIMIT)}

    # Neighbours
    next_sub = figure["next_v"] * (_bump(time, echo_start, rise) - _bump(time, echo_start + ui, rise))
    fext_sub = -figure["fext_v"] * (_bump(time, far_start, rise) - _bump(time, far_start + ui, rise))

    # Amplifier
    amp_freq = np.arange(0.0, 0.5 / dt + 1.0, 1 / (128 * ui))
    delay = np.exp(-2j * np.pi * amp_freq * ui)
    amp_h = {code: figure["amp_gain"] * (1 - code * figure["peaking_step"] * delay)
             for code in PK_CODES}
    amp_dc_in = np.linspace(-0.5, 0.5, 1001)
    limit = figure["amp_limit_v"]
    if limit < 0:
        raise ModelError(f"amp_limit_v = {limit} must not be negative")
    amp_dc_out = (limit * np.tanh(figure["amp_gain"] * amp_dc_in / limit) if limit
                  else figure["amp_gain"] * amp_dc_in)

    # Far end's receiver, mirrored from the near figures
    pad_scale = figure["pad_main_v"] / figure["main_v"] if figure["main_v"] else 1.0
    own_far = figure["pad_main_v"] * channel_bit
    far_return = 0.0 if figure["far_dead"] else figure["return_ratio"] * figure["pad_main_v"]
    far_return = far_return * _bit(time, 2 * far_start, rise, ui)

    # Clock delay, linear in dly
    origin = far_start + ui / 2 - figure["centre_dly"] * figure["dly_step_s"] + figure["clock_offset_s"]
    cks_delay = {code: origin + code * figure["dly_step_s"] for code in (0, 32, 64, 96, DLY_LIMIT)}

    listed = ", ".join(f"{name}={figure[name]}" for name in SYNTHETIC if figure[name] != SYNTHETIC[name])
    return Parameters(
        corner=figure["corner"], vdd=figure["vdd"], ui=ui, dt=dt,
        far_sub=far_sub, echo_sub=echo_sub, echo_quiet_sub=quiet,
        next_sub=next_sub, fext_sub=fext_sub, amp_freq=amp_freq, amp_h=amp_h,
        amp_dc_in=amp_dc_in, amp_dc_out={code: amp_dc_out for code in PK_CODES},
        own_far=own_far, far_return=far_return,
        next_far=pad_scale * next_sub, fext_far=pad_scale * fext_sub,
        cks_delay=cks_delay, noise_rms=figure["noise_rms"], offset_sigma=figure["offset_sigma"],
        vos_step=figure["vos_step"], jitter_rms=figure["jitter_rms"],
        offsets_v=tuple(figure["offsets_v"]),
        notes="analytic lane from synthetic(), not extracted"
              + (f" ({listed})" if listed else "")
              + "; next_far and fext_far mirror the near figures")


# ============================================================================
# Word-level lane
# ============================================================================
# Every call carries eight bits of each end in one global bit index, with the
# far end's bit k launched at k*ui and ours at (k + phase_ui)*ui. A receiver
# decides bit j of its far end at j*ui + (its far end's launch phase) +
# sample_time(dly). Streams hold symbols -1, 0 or +1 in the rows below.

OUR_DRIVER, OUR_REPLICA, FAR_DRIVER, FAR_REPLICA = 0, 1, 2, 3
NEAR_NEIGHBOURS = (4, 5)        # driven at our end
FAR_NEIGHBOURS  = (6, 7)        # driven at the far end
STREAMS         = 8
WORD            = 8
RANDOM_BLOCK    = 4096


class LaneView:
    """Both ends of the lane at word level, for the logic bench and training.

    offsets and far_offsets are (even, odd) slicer offsets in V. Without them
    the Parameters' own offsets_v are used, and without those each slicer's
    offset is drawn from offset_sigma with the seed. The decisions come out
    latency = intrinsic_bits + latency_bits after the bits were sent, where
    intrinsic_bits covers the longest clock delay of either end."""

    def __init__(self, params_ours, params_far=None, seed=1, phase_ui=0.0, latency_bits=0,
                 offsets=None, far_offsets=None, noise=True, neighbours=True):
        params_far = params_ours if params_far is None else params_far
        for params in (params_ours, params_far):
            if not isinstance(params, Parameters):
                raise ModelError("LaneView needs Parameters for each end")
        if params_far.ui != params_ours.ui or params_far.dt != params_ours.dt:
            raise ModelError("both ends must share ui and dt")
        self.phase_ui = _real(phase_ui, "phase_ui", -1.0, 1.0, "UI")
        self.latency_bits = _integer(latency_bits, "latency_bits", 0, 4096)
        self.noise = bool(noise)
        self.neighbours = bool(neighbours)
        self._rng = np.random.default_rng(_integer(seed, "seed", 0, 2**63 - 1))
        self._params = (params_ours, params_far)
        self.offsets = self._offsets(params_ours, offsets)
        self.far_offsets = self._offsets(params_far, far_offsets)

        # History long enough for the latest decision's pre-cursors and the
        # oldest one's tail
        ui = params_ours.ui
        latest = max(max(params.cks_delay.values()) for params in self._params)
        self.intrinsic_bits = int(math.ceil(latest / ui + abs(self.phase_ui))) + 1
        self.latency = self.intrinsic_bits + self.latency_bits
        longest = max(len(pulse) for params in self._params
                      for pulse in [params.far_sub, params.echo_quiet_sub, params.next_sub,
                                    params.fext_sub] + list(params.echo_sub.values()))
        span = int(math.ceil((longest + 4 * params_ours.samples_per_ui) * params_ours.dt / ui))
        earliest = min(min(params.cks_delay.values()) for params in self._params)
        self._length = WORD + self.latency + span + int(math.ceil(abs(min(earliest, 0.0)) / ui)) + 4
        self._buffer = np.zeros((STREAMS, self._length))
        self._flat = self._buffer.reshape(-1)
        self._entries = ({}, {})
        self._matrices = {}
        self._words = {}
        self._draw()
        self.calls = 0

    def _offsets(self, params, given):
        if given is None:
            if params.offsets_v:
                return tuple(params.offsets_v)
            return tuple(float(value) for value in self._rng.normal(0.0, params.offset_sigma, 2))
        values = tuple(given)
        if len(values) != 2:
            raise ModelError(f"offsets must be (even, odd), got {len(values)} values")
        return tuple(_real(value, "offset", -OFFSET_LIMIT_V, OFFSET_LIMIT_V, "V") for value in values)

    # ------------------------------------------------------------------------
    # Cursor matrices, one per end and code set
    # ------------------------------------------------------------------------

    def _entry(self, end, codes):
        table = self._entries[end]
        entry = table.get(codes)
        if entry is not None:
            return entry
        if not isinstance(codes, Codes):
            raise ModelError(f"codes must be Codes, got {type(codes).__name__}")
        _default_segments(codes)
        params = self._params[end]
        key = (end, codes.pk, codes.dly, codes.rep)
        matrix = self._matrices.get(key)
        if matrix is None:
            matrix = self._matrices[key] = self._matrix(end, params, codes)
        offsets = self.offsets if end == 0 else self.far_offsets
        thresholds = np.array([offsets[slot % 2] + params.vos_step
                               * (codes.vos_even if slot % 2 == 0 else codes.vos_odd)
                               for slot in range(WORD)])
        # A curve that passes every level as it is (any linear amplifier) is
        # left out of the step
        grid, curve = _curve(params, codes.pk)
        straight = np.allclose(grid, curve, rtol=1e-12, atol=0.0)
        entry = table[codes] = (matrix, thresholds, params.noise_rms if self.noise else 0.0,
                                None if straight else (grid, curve))
        return entry

    def _matrix(self, end, params, codes):
        ui, dt = params.ui, params.dt
        if end == 0:
            launch, own_phase, remote_phase = 0.0, self.phase_ui, 0.0
            remote, driver, replica = FAR_DRIVER, OUR_DRIVER, OUR_REPLICA
            near, far = NEAR_NEIGHBOURS, FAR_NEIGHBOURS
        else:
            launch, own_phase, remote_phase = self.phase_ui, 0.0, self.phase_ui
            remote, driver, replica = OUR_DRIVER, FAR_DRIVER, FAR_REPLICA
            near, far = FAR_NEIGHBOURS, NEAR_NEIGHBOURS

        instant = launch * ui + params.sample_time(codes.dly)
        sources = [(remote, slicer_pulse(params, codes.pk, "far"), remote_phase),
                   (driver, slicer_pulse(params, codes.pk, "echo_quiet"), own_phase),
                   (replica, slicer_pulse(params, codes.pk, "replica", codes.rep), own_phase)]
        sources += [(stream, slicer_pulse(params, codes.pk, "next"), own_phase) for stream in near]
        sources += [(stream, slicer_pulse(params, codes.pk, "fext"), remote_phase) for stream in far]

        # Bit k of the newest word sits in column length - WORD + (k - its first bit)
        matrix = np.zeros((WORD, STREAMS, self._length))
        newest = self._length - WORD - self.latency
        for stream, pulse, phase in sources:
            index, values = _cursors(pulse, dt, ui, instant - phase * ui)
            for slot in range(WORD):
                column = newest + slot - index
                if column.size and (column.min() < 0 or column.max() >= self._length):
                    raise ModelError("a cursor falls outside the lane history, so the clock "
                                     "delay or the pulse length is out of range")
                matrix[slot, stream, column] += values
        return matrix.reshape(WORD, -1)

    # ------------------------------------------------------------------------
    # One tclk cycle
    # ------------------------------------------------------------------------

    def _word(self, bits, name):
        key = tuple(bits)
        symbols = self._words.get(key)
        if symbols is None:
            if len(key) != WORD or any(bit not in (0, 1) for bit in key):
                raise ModelError(f"{name}.tx_bits must be {WORD} bits of 0 or 1, got {list(bits)}")
            symbols = self._words[key] = 2.0 * np.array(key, dtype=float) - 1.0
        return symbols

    def _draw(self):
        # Neighbour bits and noise come in blocks because one generator call
        # costs more than the rest of a step
        self._block = 2.0 * self._rng.integers(0, 2, (RANDOM_BLOCK, 4, WORD)) - 1.0
        self._noise = self._rng.standard_normal((RANDOM_BLOCK, 2, WORD))
        self._drawn = 0

    def step(self, ours, far):
        """Eight bits each way. Returns (ours_rx, far_rx), each the eight
        decisions in rx_d[7:0] order, index 0 first."""
        own = self._words.get(ours.tx_bits)
        if own is None:
            own = self._word(ours.tx_bits, "ours")
        remote = self._words.get(far.tx_bits)
        if remote is None:
            remote = self._word(far.tx_bits, "far")
        ours_entry = self._entries[0].get(ours.codes) or self._entry(0, ours.codes)
        far_entry = self._entries[1].get(far.codes) or self._entry(1, far.codes)
        if self._drawn == RANDOM_BLOCK:
            self._draw()
        drawn = self._drawn
        self._drawn += 1

        buffer = self._buffer
        buffer[:, :-WORD] = buffer[:, WORD:]
        newest = buffer[:, -WORD:]
        newest[OUR_DRIVER] = 0.0 if ours.quiet else own
        newest[OUR_REPLICA] = 0.0 if ours.replica_quiet else own
        newest[FAR_DRIVER] = 0.0 if far.quiet else remote
        newest[FAR_REPLICA] = 0.0 if far.replica_quiet else remote
        newest[4:] = self._block[drawn] if self.neighbours else 0.0

        flat = self._flat
        noise = self._noise[drawn]
        matrix, thresholds, sigma, curve = ours_entry
        levels = matrix @ flat
        if curve is not None:
            levels = _through_curve(*curve, levels)
        ours_rx = ((levels + sigma * noise[0]) > thresholds).astype(np.int64).tolist()
        matrix, thresholds, sigma, curve = far_entry
        levels = matrix @ flat
        if curve is not None:
            levels = _through_curve(*curve, levels)
        far_rx = ((levels + sigma * noise[1]) > thresholds).astype(np.int64).tolist()
        self.calls += 1
        return ours_rx, far_rx


# ============================================================================
# Worst-case eye and the training oracles
# ============================================================================
# The oracles take the eye as the worst case over every pattern (peak
# distortion) with the two adjacent neighbours, as the logic bench's
# LaneView has them. A dly code counts as open when that margin exceeds three
# times the noise plus one vos step, which is where a scan over a few
# thousand bits starts to see errors.

COUPLING = max(channel.LINE.k_l, channel.LINE.k_c)
SLICERS  = ("even", "odd")


def aggressor_scales(lanes, coupling=COUPLING):
    """Scale of each aggressor's pulses against the adjacent ones, for a
    victim in the middle of a row: distance d is scaled by coupling^(d-1)."""
    lanes = _integer(lanes, "lanes", 1, 64)
    coupling = _real(coupling, "coupling", 0.0, 1.0, "")
    return np.array([coupling ** (distance - 1) for distance in range(1, lanes // 2 + 1)
                     for _ in range(2)])


def _interferers(params, codes, times, phase_ui, victim, lanes=3, coupling=COUPLING):
    """Victim cursors and every other source's cursors at the sampling times."""
    ui, dt = params.ui, params.dt
    own = np.asarray(times) - phase_ui * ui
    remote = np.asarray(times)
    others = []
    if victim == "far":
        _, main = _cursor_grid(slicer_pulse(params, codes.pk, "far"), dt, ui, remote)
        _, echo = _cursor_grid(slicer_pulse(params, codes.pk, "echo", codes.rep), dt, ui, own)
        others.append(echo)
    else:
        _, main = _cursor_grid(slicer_pulse(params, codes.pk, "echo_quiet"), dt, ui, own)
    _, near = _cursor_grid(slicer_pulse(params, codes.pk, "next"), dt, ui, own)
    _, far = _cursor_grid(slicer_pulse(params, codes.pk, "fext"), dt, ui, remote)
    for scale in aggressor_scales(lanes, coupling):
        others += [scale * near, scale * far]
    return main, others


def _worst_margin(main, others):
    """Margin of the worst one above the threshold, which the symmetric
    symbols make equal to that of the worst zero below it."""
    margin = 2 * main.max(axis=1) - np.abs(main).sum(axis=1)
    for cursors in others:
        margin = margin - np.abs(cursors).sum(axis=1)
    return margin


def worst_eye_v(params, codes, phase_ui=0.0):
    """Worst-case eye height at the slicer input at the codes' dly, in V."""
    _default_segments(codes)
    main, others = _interferers(params, codes, [params.sample_time(codes.dly)], phase_ui, "far")
    return float(2 * worse_side(params, codes.pk, _worst_margin(main, others))[0])


def _open_runs(params, codes, phase_ui, victim):
    # Each code is judged over half a step either side, so that a closed
    # stretch narrower than one step between two eyes is never jumped over
    _default_segments(codes)
    spread = np.linspace(-0.5, 0.5, 5)
    times = np.array([params.sample_time(code) + spread * params.dly_step(code)
                      for code in range(DLY_LIMIT + 1)])
    main, others = _interferers(params, codes, times.reshape(-1), phase_ui, victim)
    level = 3 * params.noise_rms + abs(params.vos_step)
    margins = worse_side(params, codes.pk, _worst_margin(main, others)).reshape(times.shape)
    opened = margins.min(axis=1) > level
    runs, first = [], None
    for code, flag in enumerate(opened):
        if flag and first is None:
            first = code
        if not flag and first is not None:
            runs.append((first, code - 1))
            first = None
    if first is not None:
        runs.append((first, DLY_LIMIT))
    return [(low, high) for low, high in runs if low > 0 and high < DLY_LIMIT]


def eye_centres_dly(params, codes, phase_ui=0.0):
    """Centre dly of every eye of the far data whose two edges lie inside the
    dly range, lowest first. The centre is (first + last) // 2 of its open
    codes. codes.pk and codes.rep apply."""
    return [(low + high) // 2 for low, high in _open_runs(params, codes, phase_ui, "far")]


def eye_centre_dly(params, codes, phase_ui=0.0):
    """Where the phase scan should land: the first complete eye from dly 0,
    or None when there is none."""
    centres = eye_centres_dly(params, codes, phase_ui)
    return centres[0] if centres else None


def echo_centre_dly(params, codes, phase_ui=0.0):
    """Where echo alignment should land: the first complete eye of our own
    data with the replica and the far end quiet, or None."""
    runs = _open_runs(params, codes, phase_ui, "echo")
    return (runs[0][0] + runs[0][1]) // 2 if runs else None


def least_echo_rep(params, codes, phase_ui=0.0):
    """Where the sign-sign echo trim should land: the rep code at which the
    echo cursor at the lag vanishes, sampled at codes.dly and codes.pk. The
    lag is the largest cursor of the whole echo. A replica too weak or too
    strong for every code lands at the end of the range."""
    _default_segments(codes)
    offset = params.sample_time(codes.dly) - phase_ui * params.ui
    index, quiet = _cursors(slicer_pulse(params, codes.pk, "echo_quiet"), params.dt, params.ui, offset)
    lag = index[np.argmax(np.abs(quiet))]
    residual = []
    for rep in range(REP_LIMIT + 1):
        where, values = _cursors(slicer_pulse(params, codes.pk, "echo", rep), params.dt, params.ui, offset)
        residual.append(abs(values[where == lag][0]) if np.any(where == lag) else 0.0)
    return int(np.argmin(residual))


def tallest_eye_pk(params, codes, phase_ui=0.0):
    """The pk code with the tallest worst-case eye at codes.dly and
    codes.rep, the lowest code on a tie. A search over PRBS7 from both ends
    sees one alignment only and lands where pattern_tallest_pk says."""
    heights = [worst_eye_v(params, Codes(seg=codes.seg, rep=codes.rep, pk=pk, dly=codes.dly), phase_ui)
               for pk in PK_CODES]
    return int(np.argmax(heights))


# ============================================================================
# Eye of the patterns the lane carries
# ============================================================================
# In the peaking search both ends send PRBS7 at one rate, so our residual
# echo meets the far end's pattern at one alignment only, and the eye that
# the search can measure may differ from the worst case above by a vos step
# or more. These oracles take one period of both patterns as sent and judge
# every vos code of the search's walk by the chance that a window of
# decisions holds no error, with the neighbours' random bits and the noise
# counted by their distributions.
#
# Where two pk codes differ by less than a step the search's choice is left
# to the noise, so the search itself is played out many times on those
# chances and the code kept most often is the answer.
#
# An eye taller than the vos range reaches both ends of it at every code, so
# its height cannot rank the codes. Such a code is judged instead by the
# vertical eyes at two side phases, the dly codes either side of the centre
# where the first such eye closes at half the reach (SIDE_SHARE). There the
# eye is about half the reach tall and its height follows the eye's opening,
# a vos step at a time. A code judged at the sides ranks above every code
# judged by height, because its eye reaches the range at the centre.

PK_HOLD     = 8           # pk kept by the search when every eye is closed
FIRST_GUESS = 16          # vos steps from the centre to each edge's first point
CLEAN_SHARE = 0.5
SEARCHES    = 4000
SIDE_SHARE  = 2           # side phases where the eye closes at reach / SIDE_SHARE
FIGURE_OVER = 1024        # figure added to a code judged at the sides


def _period(bits, name):
    try:
        array = np.asarray(bits, dtype=float)
    except (TypeError, ValueError) as error:
        raise ModelError(f"{name} must be bits of 0 or 1") from error
    if array.ndim != 1 or array.size < 3:
        raise ModelError(f"{name} must be one period of at least 3 bits")
    if not np.all((array == 0.0) | (array == 1.0)):
        raise ModelError(f"{name} must hold 0 and 1 only")
    if array.size % 2 == 0:
        raise ModelError(f"{name} has an even period of {array.size} bits, so the even and "
                         f"odd slicers would not both see every bit of it")
    return 2.0 * array - 1.0


def _circular(symbols, index, values):
    """sum over m of values[m] * symbols[j - index[m]] for every j of one period."""
    rows = (np.arange(symbols.size)[:, None] - index[None, :]) % symbols.size
    return symbols[rows] @ values


def pattern_levels(params, codes, own_bits, far_bits, phase_ui=0.0, dly=None):
    """Noiseless slicer input at each far bit of one period of two repeating
    patterns, as LaneView forms it without neighbours, sampled at dly
    (codes.dly by default), and the far symbols that those levels decide.
    The decided bit is the one of the largest far cursor at codes.dly, so a
    clock delay of several UI (as extracted) and a dly away from the centre
    both keep the bit that the checker locked to. own_bits[k] and
    far_bits[k] share bit slot k, ours launched phase_ui later. For the far
    end's receiver pass its own bits as own_bits, ours as far_bits and
    -phase_ui."""
    if not isinstance(codes, Codes):
        raise ModelError(f"codes must be Codes, got {type(codes).__name__}")
    _default_segments(codes)
    phase_ui = _real(phase_ui, "phase_ui", -1.0, 1.0, "UI")
    own = _period(own_bits, "own_bits")
    far = _period(far_bits, "far_bits")
    if own.size != far.size:
        raise ModelError(f"own_bits ({own.size}) and far_bits ({far.size}) must be one period "
                         f"of equal length")
    ui, dt = params.ui, params.dt
    pulse = slicer_pulse(params, codes.pk, "far")
    index, values = _cursors(pulse, dt, ui, params.sample_time(codes.dly))
    main = int(index[np.argmax(values)]) if index.size else 0
    sample = params.sample_time(codes.dly if dly is None else dly)
    index, values = _cursors(pulse, dt, ui, sample)
    levels = _circular(far, index, values)
    index, values = _cursors(slicer_pulse(params, codes.pk, "echo", codes.rep), dt, ui,
                             sample - phase_ui * ui)
    levels = large_signal(params, codes.pk, levels + _circular(own, index, values))
    return levels, np.roll(far, main)


def _below(params, codes, phase_ui, noise, neighbours, dly=None):
    """P(crosstalk + noise <= u) as a function of u, sampled at dly
    (codes.dly by default). The two neighbours on each side send random
    bits, and each cursor is rounded to a lattice of 1/128 vos step."""
    size = abs(params.vos_step) / 128
    steps = np.zeros(0, dtype=int)
    if neighbours:
        sample = params.sample_time(codes.dly if dly is None else dly)
        parts = []
        for source, phase in (("next", phase_ui), ("fext", 0.0)):
            _, values = _cursors(slicer_pulse(params, codes.pk, source), params.dt, params.ui,
                                 sample - phase * params.ui)
            parts += [values, values]
        steps = np.rint(np.abs(np.concatenate(parts)) / size).astype(int)
        steps = steps[steps > 0]
    reach = int(steps.sum())
    lattice = np.zeros(2 * reach + 1)
    lattice[reach] = 1.0
    for step in steps:
        lattice = 0.5 * (np.roll(lattice, step) + np.roll(lattice, -step))
    values = (np.arange(lattice.size) - reach) * size
    sigma = params.noise_rms if noise else 0.0

    if sigma == 0.0:
        kept = lattice > 0
        support, total = values[kept], np.cumsum(lattice[kept])

        def below(level):
            found = np.searchsorted(support, level, side="right")
            return np.where(found > 0, total[np.maximum(found - 1, 0)], 0.0)
        return below

    # Gaussian noise on the lattice, read at the upper edge of each bin
    spread = int(math.ceil(8 * sigma / size))
    edges = (np.arange(-spread, spread + 2) - 0.5) * size / sigma
    kernel = np.diff(np.array([0.5 * math.erfc(-edge / math.sqrt(2)) for edge in edges]))
    total = np.cumsum(np.convolve(lattice, kernel))
    upper = (np.arange(total.size) - reach - spread + 0.5) * size

    def below(level):
        return np.interp(level, upper, total, left=0.0, right=1.0)
    return below


def _pattern_setup(params, codes, offsets, window_bits):
    window_bits = _integer(window_bits, "window_bits", 2, 1 << 24)
    if not isinstance(codes, Codes):
        raise ModelError(f"codes must be Codes, got {type(codes).__name__}")
    if offsets is None:
        if not params.offsets_v:
            raise ModelError("these Parameters carry no explicit slicer offsets, so offsets "
                             "must be given (LaneView.offsets holds the drawn ones)")
        offsets = params.offsets_v
    offsets = tuple(offsets)
    if len(offsets) != 2:
        raise ModelError(f"offsets must be (even, odd), got {len(offsets)} values")
    offsets = tuple(_real(value, "offset", -OFFSET_LIMIT_V, OFFSET_LIMIT_V, "V") for value in offsets)
    return offsets, window_bits


def _clean(params, levels, symbols, below, offsets, codes_even, codes_odd, window_bits):
    """Chance that no decision of a window errs, with the even slicer at
    codes_even and the odd one at codes_odd (one entry a point)."""
    weight = window_bits / (2 * symbols.size)
    logs = 0.0
    for offset, slicer_codes in zip(offsets, (codes_even, codes_odd)):
        thresholds = offset + params.vos_step * np.asarray(slicer_codes, dtype=float)
        under = below(thresholds[:, None] - levels[None, :])
        wrong = np.where(symbols[None, :] > 0, under, 1.0 - under)
        logs = logs + weight * np.log(np.clip(1.0 - wrong, 1e-300, 1.0)).sum(axis=1)
    return np.exp(logs)


def _outward(chances):
    """Clean points counted out from point 1 before the first below
    CLEAN_SHARE, with chances[0] at the centre."""
    beyond = chances[1:] >= CLEAN_SHARE
    return int(np.argmin(beyond)) if not np.all(beyond) else beyond.size


def vos_reach(codes):
    """Largest vos step either side of the centres that both slicers reach
    together, up and down."""
    return int(min(VOS_LIMIT - max(codes.vos_even, codes.vos_odd),
                   VOS_LIMIT + min(codes.vos_even, codes.vos_odd)))


def pattern_eye_steps(params, codes, own_bits, far_bits, offsets=None, window_bits=1024,
                      phase_ui=0.0, noise=True, neighbours=True, dly=None):
    """Vertical eye that the peaking search measures at one pk, in vos steps.

    Both slicers start from their own centre codes (codes.vos_even and
    codes.vos_odd) and move together, one code at a time, each window
    holding window_bits decisions split evenly between them. offsets are the
    slicers' (even, odd) offsets in V, by default the Parameters' own. The
    eye is sampled at dly (codes.dly by default) against the bits decided at
    codes.dly. Returns top and bottom (clean codes above and below the
    centre, capped at the vos range), height (top + bottom + 1, or 0 with
    errors at the centre as the search counts it), expected_height (the mean
    of an outward walk with the chances below), over (top and bottom both
    reach vos_reach, so that the search judges the code at the sides) and
    points with clean, the chance that a window at each point holds no
    error."""
    offsets, window_bits = _pattern_setup(params, codes, offsets, window_bits)
    levels, symbols = pattern_levels(params, codes, own_bits, far_bits, phase_ui, dly)
    below = _below(params, codes, phase_ui, noise, neighbours, dly)

    # Walk range of both slicers together
    room_up = VOS_LIMIT - max(codes.vos_even, codes.vos_odd)
    room_down = VOS_LIMIT + min(codes.vos_even, codes.vos_odd)
    points = np.arange(-room_down, room_up + 1)
    clean = _clean(params, levels, symbols, below, offsets, codes.vos_even + points,
                   codes.vos_odd + points, window_bits)

    # Outward walks from the centre
    middle = room_down
    upward, downward = clean[middle:], clean[middle::-1]
    top, bottom = _outward(upward), _outward(downward)
    opened = clean[middle] >= CLEAN_SHARE
    reach = vos_reach(codes)
    expected = clean[middle] * (1.0 + np.cumprod(upward[1:]).sum() + np.cumprod(downward[1:]).sum())
    return {"top": top if opened else 0, "bottom": bottom if opened else 0,
            "height": top + bottom + 1 if opened else 0,
            "expected_height": float(expected),
            "over": bool(opened and top >= reach and bottom >= reach),
            "points": points, "clean": clean}


def pattern_width_dly(params, codes, own_bits, far_bits, height, offsets=None, window_bits=1024,
                      phase_ui=0.0, noise=True, neighbours=True, span=None):
    """Eye width in dly at a height, as the peaking search walks it to find
    its side phases: the even slicer height steps above its centre and the
    odd one height steps below, dly moved from codes.dly. Returns top and
    bottom (clean dly codes above and below codes.dly), width (top + bottom
    + 1, or 0 with errors at codes.dly) and points with clean (dly codes and
    the chance that a window there holds no error). Only the dly codes
    within span of codes.dly are judged, by default one UI and one code,
    because the bit decided at codes.dly is lost within a UI."""
    offsets, window_bits = _pattern_setup(params, codes, offsets, window_bits)
    height = _integer(height, "height", 0, 2 * VOS_LIMIT)
    if span is None:
        span = int(math.ceil(params.ui / params.dly_step(codes.dly) - 1e-6)) + 1
    span = _integer(span, "span", 1, DLY_LIMIT)
    points = np.arange(max(codes.dly - span, 0), min(codes.dly + span, DLY_LIMIT) + 1)
    clean = np.zeros(points.size)
    for index, dly in enumerate(points):
        levels, symbols = pattern_levels(params, codes, own_bits, far_bits, phase_ui, int(dly))
        below = _below(params, codes, phase_ui, noise, neighbours, int(dly))
        clean[index] = _clean(params, levels, symbols, below, offsets, [codes.vos_even + height],
                              [codes.vos_odd - height], window_bits)[0]
    middle = int(np.flatnonzero(points == codes.dly)[0])
    upward, downward = clean[middle:], clean[middle::-1]
    top, bottom = _outward(upward), _outward(downward)
    opened = clean[middle] >= CLEAN_SHARE
    return {"top": top if opened else 0, "bottom": bottom if opened else 0,
            "width": top + bottom + 1 if opened else 0, "points": points, "clean": clean}


def _walk(chances, guesses, rng):
    """Edges found by one walk in each search from its guess, with chances[p]
    the chance that point p (0 at the centre) is clean. A clean start walks
    out to the last clean point, and a failing one walks in to the first
    clean point, or to 0 past point 1. Each point is judged once a walk, so
    all are drawn at once."""
    room = chances.size - 1
    if room == 0:
        return np.zeros(guesses.size, dtype=int)
    starts = np.clip(guesses, 1, room)
    clean = rng.random((guesses.size, chances.size)) < chances[None, :]
    points = np.arange(chances.size)[None, :]
    beyond = ~clean & (points > starts[:, None])
    outward = np.where(beyond.any(axis=1), beyond.argmax(axis=1) - 1, room)
    inside = clean & (points < starts[:, None]) & (points >= 1)
    inward = np.where(inside.any(axis=1), room - inside[:, ::-1].argmax(axis=1), 0)
    return np.where(clean[np.arange(guesses.size), starts], outward, inward)


def _vertical(eye, top_guess, bottom_guess, rng):
    """One vertical eye a search: opened, top, bottom and height."""
    middle = int(np.flatnonzero(eye["points"] == 0)[0])
    upward, downward = eye["clean"][middle:], eye["clean"][middle::-1]
    opened = rng.random(top_guess.size) < upward[0]
    top = _walk(upward, top_guess, rng)
    bottom = _walk(downward, bottom_guess, rng)
    return opened, top, bottom, np.where(opened, top + bottom + 1, 0)


def scan_heights(eye, top_start, bottom_start, draws=4000, seed=1):
    """Heights that one vertical scan of eye (a pattern_eye_steps result)
    measures in each of draws plays, its walks starting top_start and
    bottom_start steps from the centre as the search's walks do. A scan with
    errors at its centre measures 0."""
    draws = _integer(draws, "draws", 1, 1 << 20)
    starts = [_integer(start, name, 0, 2 * VOS_LIMIT) for start, name in
              ((top_start, "top_start"), (bottom_start, "bottom_start"))]
    if "points" not in eye or "clean" not in eye or not np.any(eye["points"] == 0):
        raise ModelError("eye must be a pattern_eye_steps result with its centre among the points")
    rng = np.random.default_rng(_integer(seed, "seed", 0, 2**63 - 1))
    return _vertical(eye, np.full(draws, starts[0]), np.full(draws, starts[1]), rng)[3]


def pattern_tallest_pk(params, codes, own_bits, far_bits, offsets=None, window_bits=1024,
                       phase_ui=0.0, noise=True, neighbours=True, searches=SEARCHES, seed=1,
                       sides=None):
    """Where the peaking search should land for the patterns the lane
    carries, at codes.dly, codes.rep and the vos centres of codes.

    The search is played out searches times with the chances of
    pattern_eye_steps. Each pk's walks start from the edges found at the
    code before (FIRST_GUESS at pk 0), an eye with errors at its centre
    counts 0 and leaves the guesses, and a pk is kept only when its figure
    is larger than every one before, so the lowest code wins a tie and
    PK_HOLD stays when every eye is closed. The figure is the height, or for
    a code whose eye reaches vos_reach both ways (over) FIGURE_OVER plus the
    sum of the heights at the two side phases. The side phases are the dly
    edges that pattern_width_dly finds at vos_reach // SIDE_SHARE, walked
    out from codes.dly at the first code over, and again at the next code
    over while that walk has errors at its centre. Each side's walks start
    from the edges found at the side before, and at the width height first.
    sides, as (up, down) dly codes from codes.dly, fixes the side phases to
    those a search found, so that the rest of it is played out on them.
    Returns pk, the code kept most often, with chance (the share of searches
    keeping each code), over (the share judging each code at the sides),
    sides (mean side phases found, as dly offsets up and down, or None),
    figures (the mean figure of each code where judged at the sides, else
    None), and the heights and expected_heights of pattern_eye_steps."""
    searches = _integer(searches, "searches", 1, 1 << 20)
    if sides is not None:
        sides = tuple(sides)
        if len(sides) != 2:
            raise ModelError(f"sides must be (up, down), got {len(sides)} values")
        sides = (_integer(sides[0], "sides up", 0, DLY_LIMIT - codes.dly),
                 _integer(sides[1], "sides down", 0, codes.dly))
    options = dict(own_bits=own_bits, far_bits=far_bits, offsets=offsets,
                   window_bits=window_bits, phase_ui=phase_ui, noise=noise, neighbours=neighbours)

    def at(pk):
        return Codes(seg=codes.seg, rep=codes.rep, pk=pk, dly=codes.dly, vos_even=codes.vos_even,
                     vos_odd=codes.vos_odd)

    eyes = [pattern_eye_steps(params, at(pk), **options) for pk in PK_CODES]
    reach = vos_reach(codes)
    width_height = reach // SIDE_SHARE
    widths, side_eyes = {}, {}

    def width(pk):
        if pk not in widths:
            widths[pk] = pattern_width_dly(params, at(pk), height=width_height, **options)
        return widths[pk]

    def side(pk, dly):
        if (pk, dly) not in side_eyes:
            side_eyes[pk, dly] = pattern_eye_steps(params, at(pk), dly=int(dly), **options)
        return side_eyes[pk, dly]

    rng = np.random.default_rng(_integer(seed, "seed", 0, 2**63 - 1))
    top_guess = np.full(searches, FIRST_GUESS)
    bottom_guess = np.full(searches, FIRST_GUESS)
    side_guess = np.full((2, 2, searches), width_height)
    found = np.full(searches, sides is not None)
    side_up = np.full(searches, sides[0] if sides else 0)
    side_down = np.full(searches, sides[1] if sides else 0)
    best = np.zeros(searches, dtype=int)
    kept = np.full(searches, PK_HOLD)
    over_share, figures = [], []
    for pk, eye in enumerate(eyes):
        opened, top, bottom, height = _vertical(eye, top_guess, bottom_guess, rng)
        top_guess = np.where(opened, top, top_guess)
        bottom_guess = np.where(opened, bottom, bottom_guess)
        over = opened & (top >= reach) & (bottom >= reach)
        figure = height.copy()

        # Side phases at the first code over
        searching = over & ~found
        if searching.any():
            walk = width(pk)
            middle = int(np.flatnonzero(walk["points"] == codes.dly)[0])
            upward, downward = walk["clean"][middle:], walk["clean"][middle::-1]
            start = np.zeros(searches, dtype=int)
            centred = rng.random(searches) < upward[0]
            up, down = _walk(upward, start, rng), _walk(downward, start, rng)
            new = searching & centred
            side_up = np.where(new, up, side_up)
            side_down = np.where(new, down, side_down)
            found = found | new

        # Vertical eyes at both side phases
        judged = over & found
        figure = np.where(over, 0, figure)
        for which, sign, offset in ((0, 1, side_up), (1, -1, side_down)):
            for step in np.unique(offset[judged]):
                group = judged & (offset == step)
                if not group.any():
                    continue
                eye_side = side(pk, codes.dly + sign * int(step))
                opened_side, top_side, bottom_side, height_side = _vertical(
                    eye_side, side_guess[which, 0], side_guess[which, 1], rng)
                keep = group & opened_side
                side_guess[which, 0] = np.where(keep, top_side, side_guess[which, 0])
                side_guess[which, 1] = np.where(keep, bottom_side, side_guess[which, 1])
                figure = np.where(group, figure + height_side, figure)
        figure = np.where(over, FIGURE_OVER + figure, figure)

        over_share.append(float(over.mean()))
        figures.append(float(figure[judged].mean() - FIGURE_OVER) if judged.any() else None)
        kept = np.where(figure > best, pk, kept)
        best = np.maximum(best, figure)
    chance = np.bincount(kept, minlength=len(PK_CODES)) / searches
    return {"pk": int(np.argmax(chance)), "chance": chance, "over": over_share,
            "sides": (float(side_up[found].mean()), float(side_down[found].mean()))
            if found.any() else None,
            "figures": figures,
            "heights": [eye["height"] for eye in eyes],
            "expected_heights": [eye["expected_height"] for eye in eyes]}


def toggle_vos(params, slicer, offset_v=None):
    """Where the offset trim should land for one slicer: the vos code that
    brings its threshold nearest the mid level. offset_v defaults to the
    Parameters' own offsets_v (LaneView.offsets holds the drawn ones)."""
    if slicer not in SLICERS:
        raise ModelError(f"slicer must be one of {SLICERS}, got {slicer!r}")
    if offset_v is None:
        if not params.offsets_v:
            raise ModelError("these Parameters carry no explicit slicer offsets, so offset_v "
                             "must be given (LaneView.offsets holds the drawn ones)")
        offset_v = params.offsets_v[SLICERS.index(slicer)]
    offset_v = _real(offset_v, "offset_v", -OFFSET_LIMIT_V, OFFSET_LIMIT_V, "V")
    return int(np.clip(round(-offset_v / params.vos_step), -VOS_LIMIT, VOS_LIMIT))


# ============================================================================
# Statistical eye at the slicer input
# ============================================================================
# Stated assumptions, each taken from the Parameters unless noted:
#
#   noise            Gaussian, noise_rms at the slicer input from .noise
#   random jitter    Gaussian clock jitter, jitter_rms (0.3 ps stated),
#                    moving every cursor of every source together
#   deterministic    none added: ISI, echo and crosstalk come from the pulses
#   threshold error  half a vos step, or the offset left beyond the vos
#                    range at 3 offset_sigma if that is larger
#   phase error      half the local dly step, the worse side taken
#   crosstalk        victim in the middle of a row, two adjacent neighbours
#                    through next_sub and fext_sub and seven further lanes
#                    on each side, distance d scaled by COUPLING^(d-1)
#
# COUPLING is the larger of the line's k_L and k_C, so each step away is
# weaker by the adjacent coupling again. The ladder couples only adjacent
# wires, and a second neighbour reaches the victim through the first.
# Neighbours near us launch with our data and those at the far end with the
# far end's. Sixteen aggressors are one more than a row of 16 lanes holds.

BER       = 1e-15
LANES     = 16
WINDOW_UI = 0.75          # bathtub half-width about the far pulse's peak


def _peak_time(pulse, dt):
    """Middle of the stretch around the maximum that stays within 5 % of it,
    so that a flat top is centred."""
    top = int(np.argmax(pulse))
    near = pulse >= pulse[top] - 0.05 * abs(pulse[top])
    low = top
    while low > 0 and near[low - 1]:
        low -= 1
    high = top
    while high < len(pulse) - 1 and near[high + 1]:
        high += 1
    return 0.5 * (low + high) * dt


def threshold_error(params):
    return max(abs(params.vos_step) / 2, 3 * params.offset_sigma - VOS_LIMIT * abs(params.vos_step))


def _crossing(grid, values, inside, outside, level):
    share = (values[inside] - level) / (values[inside] - values[outside])
    return float(grid[inside] + share * (grid[outside] - grid[inside]))


def _open_width(grid, values, best, level):
    """Span of grid around best where values stay below level (for error
    rates) with edges interpolated, 0 when best itself is not below."""
    if values[best] > level:
        return 0.0, float(grid[best]), float(grid[best])
    low = best
    while low > 0 and values[low - 1] <= level:
        low -= 1
    high = best
    while high < len(grid) - 1 and values[high + 1] <= level:
        high += 1
    left = float(grid[0]) if low == 0 else _crossing(grid, values, low, low - 1, level)
    right = float(grid[-1]) if high == len(grid) - 1 else _crossing(grid, values, high, high + 1, level)
    return right - left, left, right


def stat_eye(params, codes, phase_ui=0.0, ber=BER, lanes=LANES, coupling=COUPLING,
             noise=True, jitter=True, errors=True):
    """Statistical eye at the slicer input, an estimate.

    height_v is twice the smaller distance from the threshold to the ber
    contours at the codes' sampling instant, with the threshold and phase
    errors applied. best_height_v is the same at the best phase without the
    phase error. width_ui spans the phases around the best one whose error
    rate, the mean of both symbols, stays at or below ber. The bathtub
    (phase_ui, log10_ber) and the contour (+-contour_v for ones and zeros)
    are given against the sampling instant. noise, jitter and errors turn
    the stated noise, random jitter and threshold and phase errors off."""
    _default_segments(codes)
    ber = _real(ber, "ber", 1e-30, 0.01, "")
    ui, dt = params.ui, params.dt
    far = slicer_pulse(params, codes.pk, "far")
    peak = _peak_time(far, dt)

    # Sampling instant, moved by whole UIs next to the peak
    sample = params.sample_time(codes.dly)
    sample -= round((sample - peak) / ui) * ui

    # Phase grid fine enough for the jitter mixture
    sigma_t = params.jitter_rms if jitter else 0.0
    step = min(dt / 8, sigma_t / 2) if sigma_t > 0 else dt / 8
    steps = sigma_t / step
    reach = math.ceil(stateye.JITTER_REACH * steps) if steps else 0
    count = math.ceil(WINDOW_UI * ui / step)
    times = peak + np.arange(-count - reach, count + reach + 1) * step

    # Victim, its ISI, echo and crosstalk
    index, grid = _cursor_grid(far, dt, ui, times)
    zero = int(np.flatnonzero(index == 0)[0])
    victim = grid[:, zero]
    columns = [np.delete(grid, zero, axis=1)]
    own = times - phase_ui * ui
    columns.append(_cursor_grid(slicer_pulse(params, codes.pk, "echo", codes.rep), dt, ui, own)[1])
    near = _cursor_grid(slicer_pulse(params, codes.pk, "next"), dt, ui, own)[1]
    remote = _cursor_grid(slicer_pulse(params, codes.pk, "fext"), dt, ui, times)[1]
    scales = aggressor_scales(lanes, coupling)
    for scale in scales:
        columns += [scale * near, scale * remote]

    threshold = threshold_error(params) if errors else 0.0
    phase_error = params.dly_step(codes.dly) / 2 if errors else 0.0
    found = stateye.analyse(victim, np.concatenate(columns, axis=1),
                            params.noise_rms if noise else 0.0, steps, ber, threshold,
                            curve=lambda levels: worse_side(params, codes.pk, levels))

    # Figures
    phases = times[reach:len(times) - reach]
    margin = found["contour"] - threshold
    best = int(np.argmax(margin))
    at_sample = min(np.interp(sample - phase_error, phases, margin),
                    np.interp(sample + phase_error, phases, margin))
    width, left, right = _open_width(phases / ui, found["log10_ber"], best, math.log10(ber))
    return {
        "height_v":       float(2 * at_sample),
        "width_ui":       width,
        "best_height_v":  float(2 * margin[best]),
        "best_phase_ui":  float((phases[best] - sample) / ui),
        "left_ui":        left - sample / ui,
        "right_ui":       right - sample / ui,
        "sample_s":       sample,
        "phase_ui":       (phases - sample) / ui,
        "log10_ber":      found["log10_ber"],
        "contour_v":      found["contour"],
        "assumptions": {
            "ber":               ber,
            "q":                 stateye.q_factor(ber),
            "noise_rms_v":       params.noise_rms if noise else 0.0,
            "jitter_rms_s":      sigma_t,
            "threshold_error_v": threshold,
            "phase_error_s":     phase_error,
            "aggressors":        len(scales),
            "coupling":          coupling,
        },
    }


def bathtub(params, codes, phase_ui=0.0, **options):
    """Error rate against the sampling phase, from stat_eye."""
    found = stat_eye(params, codes, phase_ui, **options)
    return {"phase_ui": found["phase_ui"], "log10_ber": found["log10_ber"],
            "width_ui": found["width_ui"]}


# ============================================================================
# Noiseless waveforms by superposition
# ============================================================================

def _stream(bits, name):
    if bits is None:
        raise ModelError(f"{name} is missing")
    array = np.asarray(bits, dtype=float)
    if array.ndim != 1 or array.size == 0:
        raise ModelError(f"{name} must be a non-empty 1-D array of bits")
    if not np.all((array == 0.0) | (array == 0.5) | (array == 1.0)):
        raise ModelError(f"{name} must hold 0, 1 or 0.5 (quiet) only")
    return 2.0 * array - 1.0


def _superpose(total, parts, params):
    spu, dt, ui = params.samples_per_ui, params.dt, params.ui
    wave = np.zeros(total)
    for symbols, pulse, launch in parts:
        lead = (2 + math.ceil(abs(launch))) * spu
        impulses = np.zeros(total)
        impulses[:symbols.size * spu:spu] = 0.5 * symbols[:math.ceil(total / spu)]
        offsets = (np.arange(len(pulse) + 2 * lead) - lead) * dt - launch * ui
        shifted = np.interp(offsets, np.arange(len(pulse)) * dt, pulse, left=0.0, right=0.0)
        wave += np.convolve(impulses, shifted)[lead:lead + total]
    return wave


def eye_waveform(params, codes, own_bits, far_bits, neighbour_bits=None, phase_ui=0.0,
                 end="ours", replica_quiet=False, neighbour_launch_ui=None):
    """Noiseless waveform by superposition: at our slicer input (end ours,
    outp - outn, through the amplifier's large-signal curve) or at the far
    end's receiver (end far, farpad - farrep).

    Time 0 is the launch of the far end's first bit, and ours launch
    phase_ui later. Bits are 0, 1 or 0.5 for a quiet source. neighbour_bits
    maps names ending in _near (driven at our end) or _far (driven at the
    far end) to bits. They launch with that end's data unless
    neighbour_launch_ui gives a launch for the name."""
    _default_segments(codes)
    phase_ui = _real(phase_ui, "phase_ui", -1.0, 1.0, "UI")
    own = _stream(own_bits, "own_bits")
    far = _stream(far_bits, "far_bits")
    neighbours = {name: _stream(bits, name) for name, bits in (neighbour_bits or {}).items()}
    launches = dict(neighbour_launch_ui or {})
    unknown = [name for name in list(neighbours) + list(launches)
               if not name.endswith(("_near", "_far")) or name not in neighbours]
    if unknown:
        raise ModelError(f"neighbour names must end in _near or _far and carry bits: {unknown}")

    if end == "ours":
        echo = (slicer_pulse(params, codes.pk, "echo_quiet") if replica_quiet
                else slicer_pulse(params, codes.pk, "echo", codes.rep))
        parts = [(far, slicer_pulse(params, codes.pk, "far"), 0.0), (own, echo, phase_ui)]
        pulses = {"_near": slicer_pulse(params, codes.pk, "next"),
                  "_far": slicer_pulse(params, codes.pk, "fext")}
    elif end == "far":
        parts = [(own, params.own_far, phase_ui), (far, params.far_return, 0.0)]
        pulses = {"_near": params.fext_far, "_far": params.next_far}
    else:
        raise ModelError(f"end must be ours or far, got {end!r}")
    for name, symbols in neighbours.items():
        side = "_near" if name.endswith("_near") else "_far"
        default = phase_ui if side == "_near" else 0.0
        parts.append((symbols, pulses[side], _real(launches.get(name, default), name, -2.0, 2.0, "UI")))

    total = max(symbols.size for symbols, _, _ in parts) * params.samples_per_ui
    wave = _superpose(total, parts, params)
    if end == "ours":
        wave = large_signal(params, codes.pk, wave)
    return np.arange(total) * params.dt, wave


def model_eye(params, codes, own_bits, far_bits, neighbour_bits=None, phase_ui=0.0,
              first_bit=0, count=None, **options):
    """Eye of eye_waveform at our slicer, measured as the lane bench
    measures outp - outn: the far bit that each sampling instant decides is
    found by the fewest errors, and measure.eye reads the UI centred on the
    instants. Returns measure.eye's result with lag, the bits that far bit k
    is decided late."""
    time, wave = eye_waveform(params, codes, own_bits, far_bits, neighbour_bits, phase_ui,
                              end="ours", **options)
    ui = params.ui
    first_bit = _integer(first_bit, "first_bit", 0, len(far_bits))
    far = np.asarray(far_bits, dtype=float)
    count = len(far) - first_bit - 4 if count is None else _integer(count, "count", 16, len(far))
    sample = params.sample_time(codes.dly)
    instants = (first_bit + np.arange(count)) * ui + sample
    if instants[-1] > time[-1]:
        raise ModelError("the waveform ends before the last sampling instant")
    decided = measure.sample(time, wave, instants, 0.0)

    best = None
    for lag in sorted(range(-4, 5), key=lambda value: (abs(value), value < 0)):
        start = first_bit - lag
        if start < 0 or start + count > len(far):
            continue
        known = far[start:start + count]
        if np.any(known == 0.5):
            raise ModelError("the eye window holds quiet far-end bits")
        errors = int(np.sum(decided != known))
        if best is None or errors < best[0]:
            best = (errors, lag, known)
    if best is None:
        raise ModelError("no lag fits the far bits inside the window")
    _, lag, known = best
    found = measure.eye(time, wave, ui, first_bit * ui + sample - ui / 2, known)
    found["lag"] = lag
    return found


# ============================================================================
# Echo parts, pad-referred
# ============================================================================
# The far-pad reflection arrives a round trip (40 ps) after each own edge,
# which at 16 Gb/s is inside the same bit, so the parts are split by cause
# rather than by time. best_rep is the (fractional) code that leaves the
# least residual energy, and the main cursor part is what the trim leaves
# against it.
# The residual at best_rep is the reflection up to one and a half round trips
# after the trailing edge and the line tail from there on. The replica's edge
# timing, which no code removes, falls into the reflection. Each part is
# taken peak-to-peak over a PRBS7 period and referred to the whole echo's
# main cursor, which is the subtractor gain times the own pad swing.

def echo_split(params, codes):
    """Residual echo parts at codes.rep in percent of own pad swing: main_pct,
    reflection_pct, tail_pct, total_pct, with best_rep and swing_v."""
    _default_segments(codes)
    spu = params.samples_per_ui
    quiet = params.echo_quiet_sub
    swing = float(quiet.max())
    if swing <= 0:
        raise ModelError("echo_quiet_sub has no positive main cursor, so there is no own swing")

    # Code of least residual energy, exact on each segment of the echo table
    table = list(params.echo_sub)
    best_rep, least = None, None
    for low, high in zip(table[:-1], table[1:]):
        start = echo_at(params, low)
        slope = (echo_at(params, high) - start) / (high - low)
        rep = low if not slope.any() else low - float(start @ slope) / float(slope @ slope)
        rep = min(max(rep, low), high)
        energy = float(np.sum(echo_at(params, rep) ** 2))
        if least is None or energy < least:
            best_rep, least = rep, energy

    # Edges of the whole echo
    time = np.arange(len(quiet)) * params.dt
    rising = int(np.argmax(quiet >= swing / 2))
    leading = time[rising] if rising == 0 else _crossing(time, quiet, rising, rising - 1, swing / 2)
    trip = 2 * channel.LINE.length * channel.LINE.delay
    floor = echo_at(params, best_rep)
    late = np.arange(len(floor)) * params.dt >= leading + params.ui + 1.5 * trip
    residual = echo_at(params, codes.rep)

    def percent(pulse):
        return 100 * _prbs_peak_to_peak(pulse, spu) / swing

    return {"main_pct": percent(_difference(residual, floor)),
            "reflection_pct": percent(np.where(late, 0.0, floor)),
            "tail_pct": percent(np.where(late, floor, 0.0)),
            "total_pct": percent(residual),
            "best_rep": float(best_rep), "swing_v": swing}


def _prbs_peak_to_peak(pulse, samples_per_ui):
    bits = measure.prbs7(measure.PRBS7_PERIOD).astype(float)
    period = measure.PRBS7_PERIOD * samples_per_ui
    folded = np.zeros(period * math.ceil(len(pulse) / period))
    folded[:len(pulse)] = pulse
    folded = folded.reshape(-1, period).sum(axis=0)
    impulses = np.zeros(period)
    impulses[::samples_per_ui] = bits
    wave = np.fft.irfft(np.fft.rfft(impulses) * np.fft.rfft(folded), period)
    return float(wave.max() - wave.min())


# ============================================================================
# Guard of the echo trim
# ============================================================================
# The specification allows a residual echo of 20 % of the own pad swing
# peak-to-peak, so 10 % either side. Step 4 holds the odd slicer that far
# above its toggle point. The own swing at the slicer is the own pulse's peak
# through the amplifier, the gain that the echo's main cursor sees, and the
# count is rounded down so that the guard never sits above the limit.

GUARD_SHARE = 0.10


def guard_steps(params, codes):
    """Largest allowed residual echo at the slicer input at codes.pk, in vos
    steps, rounded down: GUARD_SHARE of the own swing there."""
    _default_segments(codes)
    own = slicer_pulse(params, codes.pk, "echo_quiet")
    swing = float(own.max())
    if swing <= -float(own.min()):
        raise ModelError("echo_quiet_sub has no positive main cursor at the slicer, so there is "
                         "no own swing to size the guard from")
    steps = int(math.floor(GUARD_SHARE * swing / abs(params.vos_step) + 1e-9))
    if steps > VOS_LIMIT:
        raise ModelError(f"the guard of {GUARD_SHARE * swing * 1e3:.1f} mV is {steps} vos steps, "
                         f"beyond the range of {VOS_LIMIT}")
    return steps


# ============================================================================
# Far end's receiver
# ============================================================================

def far_eye(params, codes, phase_ui=0.0, lanes=3, coupling=COUPLING):
    """Worst-case eye of our data at the far end's receiver (farpad -
    farrep), which samples at its own best phase. The far end's own bits
    returned from our pad and the neighbours count against it. best_phase_s
    is the best instant after the launch of the bit read. No amplifier
    stands between the pad and this receiver, so the large-signal curve
    does not apply."""
    _default_segments(codes)
    ui, dt = params.ui, params.dt
    peak = _peak_time(params.own_far, dt)
    span = math.ceil(WINDOW_UI * params.samples_per_ui) * 4
    times = peak + np.arange(-span, span + 1) * dt / 4
    remote = times + phase_ui * ui
    _, victim = _cursor_grid(params.own_far, dt, ui, times)
    others = [_cursor_grid(params.far_return, dt, ui, remote)[1]]
    near = _cursor_grid(params.fext_far, dt, ui, times)[1]
    far = _cursor_grid(params.next_far, dt, ui, remote)[1]
    for scale in aggressor_scales(lanes, coupling):
        others += [scale * near, scale * far]
    margin = _worst_margin(victim, others)

    # Every UI repeats the eye for the next bit, so ties go to the one
    # nearest the peak
    tied = np.flatnonzero(margin >= margin.max() - 1e-12)
    best = int(tied[np.argmin(np.abs(times[tied] - peak))])
    width, _, _ = _open_width(times / ui, -margin, best, -1e-12)
    return {"height_v": float(2 * margin[best]), "width_ui": width,
            "best_phase_s": float(times[best])}
