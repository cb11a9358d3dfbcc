# ============================================================================
# stateye.py  Statistical eye from cursors by discrete convolution
# ============================================================================

import math

import numpy as np
from scipy.special import ndtr, ndtri

HALF_BINS    = 8192       # voltage bins either side of zero
NOISE_REACH  = 10.0       # noise kernel, in sigma
JITTER_REACH = 8.5        # jitter mixture, in sigma


class StatEyeError(Exception):
    pass


def q_factor(ber):
    """Gaussian Q at a conditional error rate, 7.94 at 1e-15."""
    return float(-ndtri(ber))


# ============================================================================
# Distributions
# ============================================================================
# Bits are symbols of +-1, so every source is a two-point distribution of
# +-a. A transmitted one is read as main + sum of them + noise, and a zero as
# its mirror image, so only the ones are built. Each amplitude is rounded to
# the bin grid, which keeps every probability exact for cursors moved by at
# most half a bin.

def _noise_kernel(sigma, width):
    reach = max(1, math.ceil(NOISE_REACH * sigma / width))
    edges = (np.arange(reach + 1) + 0.5) * width / sigma
    upper = ndtr(-edges)                       # tail beyond each upper bin edge
    side = upper[:-1] - upper[1:]
    middle = 1.0 - 2.0 * upper[0]
    return np.concatenate([side[::-1], [middle], side])


def _ones(main, amplitudes, width, size):
    """Lattice distribution of a one, with the first and last bin it reaches."""
    pdf = np.zeros(size)
    low = high = size // 2 + int(round(main / width))
    pdf[low] = 1.0

    # Smallest first, so that the reach grows as late as it can
    shifts = np.rint(np.abs(amplitudes) / width).astype(np.int64)
    for shift in np.sort(shifts[shifts > 0]):
        half = 0.5 * pdf[low:high + 1]
        pdf[low:high + 1] = 0.0
        pdf[low - shift:high + 1 - shift] += half
        pdf[low + shift:high + 1 + shift] += half
        low -= shift
        high += shift
    return pdf, low, high


def _mapped(pdf, low, high, curve, width):
    """The lattice moved through a rising curve, each mass to its nearest bin."""
    centre = pdf.size // 2
    where = np.arange(low, high + 1)
    mass = pdf[low:high + 1]
    kept = mass > 0
    levels = curve((where[kept] - centre) * width)
    if np.any(np.diff(levels) < 0):
        raise StatEyeError("the level curve must rise with its argument")
    moved = np.rint(np.asarray(levels) / width).astype(np.int64) + centre
    if moved.min() < 0 or moved.max() >= pdf.size:
        raise StatEyeError("the level curve leaves the voltage grid")
    result = np.zeros_like(pdf)
    np.add.at(result, moved, mass[kept])
    return result, int(moved.min()), int(moved.max())


def _below(cdf, values, level, smooth, strict=False):
    """P(v <= level), or P(v < level) when strict, from the lattice CDF. A
    smooth (noisy) distribution is interpolated log-linearly and a discrete
    one is read as its steps, so that a one exactly at the threshold is an
    error and a zero there is not."""
    position = (level - values[0]) / (values[1] - values[0])
    if smooth or not strict:
        index = int(math.floor(position + 1e-6))
    else:
        index = int(math.ceil(position - 1e-6)) - 1
    if index < 0:
        return 0.0
    if index >= len(cdf) - 1:
        return float(cdf[-1])
    low, high = cdf[index], cdf[index + 1]
    if not smooth:
        return float(low)
    fraction = position - index
    if low <= 0.0:
        return 0.0
    return float(math.exp((1 - fraction) * math.log(low) + fraction * math.log(high)))


def _contour(cdf, values, ber, smooth):
    """Lowest level whose CDF reaches ber."""
    index = int(np.searchsorted(cdf, ber, side="left"))
    if index >= len(cdf):
        raise StatEyeError("the distribution never reaches the error rate")
    if not smooth or index == 0 or cdf[index - 1] <= 0.0:
        return float(values[index])
    low, high = math.log(cdf[index - 1]), math.log(cdf[index])
    fraction = (math.log(ber) - low) / (high - low)
    return float(values[index - 1] + fraction * (values[index] - values[index - 1]))


# ============================================================================
# Eye over sampling phases
# ============================================================================

def analyse(main, interferers, noise_rms, jitter_steps, ber, threshold, curve=None):
    """Inner contour and error rate of a sampled eye.

    main[p] is the victim's half cursor and interferers[p] the amplitudes of
    every other symbol at phase p of a uniform grid. Clock jitter of
    jitter_steps grid steps rms moves every cursor together, so the
    distribution at a phase is the Gaussian-weighted mixture of those at the
    phases around it. The first and last reach = ceil(8.5 jitter_steps)
    phases only feed the mixture.

    Returns dict(contour, log10_ber, reach): contour[p] is the level that a
    one stays above with probability 1 - ber (a zero stays below -contour),
    and log10_ber[p] the error rate with the threshold moved by threshold,
    the mean of both symbols. curve, when given, maps the noiseless levels
    of a one before the noise is added, and must rise with its argument."""
    main = np.asarray(main, dtype=float)
    interferers = np.asarray(interferers, dtype=float)
    if main.ndim != 1 or interferers.ndim != 2 or interferers.shape[0] != main.size:
        raise StatEyeError(f"main must be (phases,) and interferers (phases, symbols), got "
                           f"{main.shape} and {interferers.shape}")
    if not (np.all(np.isfinite(main)) and np.all(np.isfinite(interferers))):
        raise StatEyeError("cursors hold NaN or infinite values")
    if noise_rms < 0 or jitter_steps < 0 or not 0 < ber < 0.5:
        raise StatEyeError("noise and jitter must not be negative, and ber must lie in (0, 0.5)")

    reach = math.ceil(JITTER_REACH * jitter_steps) if jitter_steps > 0 else 0
    if main.size <= 2 * reach:
        raise StatEyeError(f"{main.size} phases leave none inside a jitter reach of {reach}")
    if reach:
        offsets = np.arange(-reach, reach + 1)
        weights = np.exp(-0.5 * (offsets / jitter_steps) ** 2)
        weights /= weights.sum()
    else:
        weights = np.ones(1)

    # Grid wide enough for every phase, its noise and the threshold
    reach_v = np.abs(main).max() + np.abs(interferers).sum(axis=1).max()
    if curve is not None:
        reach_v = max(reach_v, float(np.max(np.abs(curve(np.array([-reach_v, reach_v]))))))
    span = reach_v + NOISE_REACH * noise_rms + abs(threshold)
    width = max(span, 1e-9) / (HALF_BINS - 2)
    kernel = _noise_kernel(noise_rms, width) if noise_rms > 0 else np.ones(1)
    reach_bins = len(kernel) // 2
    size = 2 * (HALF_BINS + reach_bins) + 1
    values = (np.arange(size) - size // 2) * width

    # With noise each lattice mass is the integral over its bin, so the CDF
    # at a point holds up to the bin's upper edge
    smooth = noise_rms > 0 or reach > 0
    levels = values + width / 2 if smooth else values

    # Ones at each phase, with noise, mixed over the jitter
    window = []
    contour, log10_ber = [], []
    for phase in range(main.size):
        ones, low, high = _ones(main[phase], interferers[phase], width, size - 2 * reach_bins)
        if curve is not None:
            ones, low, high = _mapped(ones, low, high, curve, width)
        pdf = np.zeros(size)
        pdf[low:high + 1 + 2 * reach_bins] = np.convolve(ones[low:high + 1], kernel)
        window.append(pdf)
        if len(window) < len(weights):
            continue
        mixed = window[0] * weights[0]
        for weight, item in zip(weights[1:], window[1:]):
            mixed += weight * item
        window.pop(0)
        cdf = np.cumsum(mixed)
        contour.append(_contour(cdf, levels, ber, smooth))
        rate = 0.5 * (_below(cdf, levels, threshold, smooth)
                      + _below(cdf, levels, -threshold, smooth, strict=True))
        log10_ber.append(math.log10(rate) if rate > 0 else -300.0)
    return dict(contour=np.array(contour), log10_ber=np.array(log10_ber), reach=reach)
