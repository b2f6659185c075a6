# Phase spectrum of edge times

from collections import namedtuple
from pathlib import Path

import numpy as np

from fnpll.measure import MeasureError, read_whole_text

Spur = namedtuple("Spur", "offset_hz level_dbc")

# Half-width in bins of the 4-term Blackman-Harris main lobe, with margin
LOBE_BINS = 5

MINIMUM_EDGES = 64


class NoPeakError(MeasureError):
    """The spectrum has no local maximum in the band, clear of DC."""


def read_edges(path):
    """Read edge times, one number a line, into an increasing array."""
    path = Path(path)
    text = read_whole_text(path)

    # Parse lines
    times = []
    for number, line in enumerate(text.splitlines(), start=1):
        try:
            times.append(float(line))
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number: {line.strip()!r}") from None
    times = np.array(times)

    # Check values
    if not np.all(np.isfinite(times)):
        raise MeasureError(f"{path}: NaN or infinite edge time")
    if np.any(np.diff(times) <= 0):
        row = int(np.nonzero(np.diff(times) <= 0)[0][0]) + 2
        raise MeasureError(f"{path}:{row}: edge times do not increase")
    return times


def excess_phase(edges, f_nominal):
    """Excess phase in radians at each edge against an oscillator at f_nominal.

    A positive value is an early edge. The best-fit line is removed, so a
    constant frequency error and the start phase do not appear.
    """
    edges = np.asarray(edges, dtype=float)
    if len(edges) < MINIMUM_EDGES:
        raise MeasureError(f"{len(edges)} edges, need at least {MINIMUM_EDGES}")
    if np.any(np.diff(edges) <= 0):
        raise MeasureError("edge times do not increase")

    # Subtract ideal phase, relative to the first edge to keep precision
    elapsed = edges - edges[0]
    cycles = np.arange(len(edges), dtype=float) - f_nominal * elapsed

    # Remove best-fit line
    slope, offset = np.polyfit(elapsed, cycles, 1)
    return 2 * np.pi * (cycles - slope * elapsed - offset)


def _blackman_harris(count):
    n = np.arange(count)
    x = 2 * np.pi * n / (count - 1)
    return 0.35875 - 0.48829 * np.cos(x) + 0.14128 * np.cos(2 * x) - 0.01168 * np.cos(3 * x)


def phase_spectrum(edges, f_nominal):
    """Windowed spectrum of the excess phase.

    Returns the offset frequencies, the complex bins and the window's sum of
    squares for the lobe power sums.
    """
    edges = np.asarray(edges, dtype=float)
    phase = excess_phase(edges, f_nominal)

    # Resample uniformly
    count = len(edges)
    grid = np.linspace(edges[0], edges[-1], count)
    uniform = np.interp(grid, edges, phase)
    rate = (count - 1) / (edges[-1] - edges[0])

    # Window and transform
    window = _blackman_harris(count)
    bins = np.fft.rfft(uniform * window)
    return np.fft.rfftfreq(count, 1.0 / rate), bins, float(np.sum(window**2))


def spur_level_dbc(edges, f_nominal, f_low, f_high):
    """Largest phase-modulation tone with its peak between f_low and f_high.

    A tone of peak phase deviation beta gives a spur of 20 log10(beta / 2)
    dBc. The level comes from the power summed over the tone's main lobe,
    not from the peak bin, so it does not depend on where the tone falls
    between bins. Two tones closer than about ten bins are taken as one.
    """
    frequency, bins, window_power = phase_spectrum(edges, f_nominal)
    return largest_tone(frequency, bins, len(edges), window_power, f_low, f_high)


def sequence_spectrum(phase, rate):
    """Windowed spectrum of a uniformly sampled phase sequence (rad) at rate samples a second.

    The best-fit line is removed first. Returns the offset frequencies, the
    complex bins and the window's sum of squares, as phase_spectrum does.
    """
    phase = np.asarray(phase, dtype=float)
    if phase.ndim != 1 or len(phase) < MINIMUM_EDGES:
        raise MeasureError(f"{phase.size} phase samples, need at least {MINIMUM_EDGES} in one row")
    if not np.all(np.isfinite(phase)):
        raise MeasureError("NaN or infinite phase sample")
    if not (np.isfinite(rate) and rate > 0):
        raise MeasureError(f"sample rate {rate!r} is not positive")

    # Remove best-fit line
    index = np.arange(len(phase), dtype=float)
    slope, offset = np.polyfit(index, phase, 1)
    flat = phase - slope * index - offset

    # Window and transform
    window = _blackman_harris(len(phase))
    bins = np.fft.rfft(flat * window)
    return np.fft.rfftfreq(len(phase), 1.0 / rate), bins, float(np.sum(window**2))


def sequence_spur_dbc(phase, rate, f_low, f_high):
    """Largest tone between f_low and f_high of a uniformly sampled phase sequence, as spur_level_dbc."""
    frequency, bins, window_power = sequence_spectrum(phase, rate)
    return largest_tone(frequency, bins, len(phase), window_power, f_low, f_high)


def bin_levels_dbc(bins, count, window_power):
    """Level of each bin of a count-point transform in dBc, scaled so that a tone's main lobe sums to its level."""
    power = np.abs(np.asarray(bins)) ** 2
    return 10 * np.log10(np.maximum(power / (count * window_power), 1e-300))


def largest_tone(frequency, bins, count, window_power, f_low, f_high):
    """Largest main lobe with its peak between f_low and f_high of a count-point windowed spectrum, as a Spur."""
    frequency = np.asarray(frequency, dtype=float)
    power = np.abs(np.asarray(bins)) ** 2
    if not f_high > f_low:
        raise MeasureError("band top must be above its bottom")
    if f_high > frequency[-1]:
        raise MeasureError(f"band top {f_high:g} Hz is above the Nyquist frequency {frequency[-1]:g} Hz")

    # Find local maxima, clear of DC
    middle = power[1:-1]
    peaks = np.nonzero((middle >= power[:-2]) & (middle >= power[2:]))[0] + 1
    peaks = peaks[peaks > LOBE_BINS]
    peaks = peaks[(frequency[peaks] >= f_low) & (frequency[peaks] <= f_high)]
    peaks = np.array([k for k in peaks if np.sum(power[k - LOBE_BINS:k + LOBE_BINS + 1]) > 0], dtype=int)
    if len(peaks) == 0:
        resolution = frequency[1]
        raise NoPeakError(f"no spectral peak between {f_low:g} Hz and {f_high:g} Hz "
                          f"clear of DC ({LOBE_BINS} bins of {resolution:g} Hz)")

    # Sum each main lobe
    offsets = []
    levels = []
    for k in peaks:
        lobe = slice(k - LOBE_BINS, k + LOBE_BINS + 1)
        total = np.sum(power[lobe])
        offsets.append(np.sum(frequency[lobe] * power[lobe]) / total)
        levels.append(_lobe_level(total, count, window_power))

    worst = int(np.argmax(levels))
    return Spur(float(offsets[worst]), float(levels[worst]))


def _lobe_level(total, count, window_power):
    # A tone of peak phase beta gives 20 log10(beta / 2) dBc
    beta = 2 * np.sqrt(total / (count * window_power))
    return 20 * np.log10(max(beta, 1e-30) / 2)


def band_ceiling(frequency, bins, count, window_power, f_low, f_high):
    """The main lobe about the band's strongest bin clear of DC, as a Spur.

    A band with no local maximum holds only the skirt of a tone outside it, and this lobe bounds
    any tone inside it from above.
    """
    frequency = np.asarray(frequency, dtype=float)
    power = np.abs(np.asarray(bins)) ** 2
    inside = np.nonzero((frequency >= f_low) & (frequency <= f_high))[0]
    inside = inside[(inside > LOBE_BINS) & (inside + LOBE_BINS < len(power))]
    if len(inside) == 0:
        raise MeasureError(f"no bin between {f_low:g} Hz and {f_high:g} Hz clear of DC")
    centre = int(inside[np.argmax(power[inside])])
    return Spur(float(frequency[centre]), lobe_dbc(frequency, bins, count, window_power, frequency[centre]))


def lobe_dbc(frequency, bins, count, window_power, offset_hz):
    """Level of the main lobe centred on the bin nearest offset_hz, summed as largest_tone sums it."""
    frequency = np.asarray(frequency, dtype=float)
    power = np.abs(np.asarray(bins)) ** 2
    centre = int(np.argmin(np.abs(frequency - offset_hz)))
    if centre <= LOBE_BINS or centre + LOBE_BINS >= len(power):
        raise MeasureError(f"{offset_hz:g} Hz lies within {LOBE_BINS} bins of DC or of the spectrum's end")
    return float(_lobe_level(np.sum(power[centre - LOBE_BINS:centre + LOBE_BINS + 1]), count, window_power))


# Half-width in bins of the span that gives the floor around a lobe
FLOOR_BINS = 128
# Lower quartile of an exponentially distributed bin power, as a share of its mean
QUARTILE_SHARE = np.log(4 / 3)


def floor_dbc(frequency, bins, count, window_power, offset_hz):
    """Level that noise alone would give a main lobe at offset_hz, from the bins around it.

    The lower quartile of the bin powers within FLOOR_BINS of the offset, the lobe itself left
    out, stands for the noise; tones among them raise it little. A lobe that reads far above this
    holds a tone, and one that reads near it is mostly noise, whose summed level falls as the
    record grows.
    """
    frequency = np.asarray(frequency, dtype=float)
    power = np.abs(np.asarray(bins)) ** 2
    centre = int(np.argmin(np.abs(frequency - offset_hz)))
    around = np.r_[max(centre - FLOOR_BINS, 1):max(centre - LOBE_BINS, 1),
                   min(centre + LOBE_BINS + 1, len(power)):min(centre + FLOOR_BINS + 1, len(power))]
    if len(around) < FLOOR_BINS:
        raise MeasureError(f"too few bins around {offset_hz:g} Hz to read the floor")
    mean = np.percentile(power[around], 25) / QUARTILE_SHARE
    return float(10 * np.log10(max(mean * (2 * LOBE_BINS + 1) / (count * window_power), 1e-300)))
