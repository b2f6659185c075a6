# Phase-noise budget

import re
from pathlib import Path

import numpy as np

from fnpll.measure import MeasureError, read_whole_text

BOLTZMANN = 1.380649e-23


class NoiseError(MeasureError):
    pass


def read_table(path, scale):
    """Read an ngspice wrdata table whose first column is scale into {name: array}.

    Names are lowered. A second column named like the scale, which wrdata
    writes for "all", is dropped.
    """
    path = Path(path)
    try:
        text = read_whole_text(path)
    except MeasureError as error:
        raise NoiseError(str(error)) from None
    lines = text.splitlines()
    header = [name.lower() for name in lines[0].split()]
    if not header or header[0] != scale:
        raise NoiseError(f"{path}: first column is not {scale}")

    # Parse rows
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise NoiseError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise NoiseError(f"{path}:{number}: non-numeric field in {line.strip()!r}") from None
    if not rows:
        raise NoiseError(f"{path}: no data rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise NoiseError(f"{path}: NaN or infinite value")

    # Keep the first of repeated names
    table = {}
    for index, name in enumerate(header):
        if name not in table:
            table[name] = data[:, index]
    return table


def split_contributions(table):
    """Per-device white and flicker densities from an ngspice noise table.

    Returns {device: (white, flicker)} in output units squared per hertz, one
    value per row. A vector is a device's part when its name extends another
    vector's name by ".part" or "_part"; the part named 1overf is flicker and
    every other part is white. Totals and the spectra are left out.
    """
    names = [name for name in table if name.startswith("onoise") and name != "onoise_spectrum"]
    devices = {}
    for name in names:
        match = re.match(r"^(.*)[._]([^._]+)$", name)
        if not match or match.group(1) not in table:
            continue
        device, part = match.groups()
        white, flicker = devices.get(device, (0.0, 0.0))
        power = table[name] ** 2
        if part == "1overf":
            flicker = flicker + power
        else:
            white = white + power
        devices[device] = (white, flicker)
    if not devices:
        raise NoiseError("the noise table holds no per-device contributions")
    return devices


def kick_phase_shifts(ref_edges, kick_edges, kick_times, settle_edges=1):
    """Phase shift in radians that each kick leaves on the kicked copy.

    The delay of each kicked edge against the same edge of the free copy is
    averaged over the edges between one kick and the next, skipping the first
    settle_edges. A kick's shift is minus the change of that delay across it
    times 2 pi over the period, so a kick that makes the edges late gives a
    negative shift.
    """
    ref_edges = np.asarray(ref_edges, dtype=float)
    kick_edges = np.asarray(kick_edges, dtype=float)
    kick_times = np.asarray(kick_times, dtype=float)
    if len(ref_edges) < 4 or len(kick_edges) < 4:
        raise NoiseError("too few edges to read the kicks")
    if len(kick_times) < 2 or np.any(np.diff(kick_times) <= 0):
        raise NoiseError("kick times must be two or more and increase")
    count = min(len(ref_edges), len(kick_edges))
    if abs(len(ref_edges) - len(kick_edges)) > 1:
        raise NoiseError(f"{len(ref_edges)} free edges against {len(kick_edges)} kicked edges")
    spacing = kick_times[1] - kick_times[0]
    used = ref_edges[:count] < kick_times[-1] + spacing
    ref_edges = ref_edges[:count][used]
    delay = kick_edges[:count][used] - ref_edges
    period = float(np.median(np.diff(ref_edges)))
    if np.max(np.abs(delay)) > 0.25 * period:
        raise NoiseError("the kicked copy drifted more than a quarter period from the free one")

    # Average the delay between kicks
    bounds = np.concatenate(([kick_times[0] - spacing], kick_times, [kick_times[-1] + spacing]))
    spans = list(zip(bounds[:-1], bounds[1:]))
    means = []
    for start, stop in spans:
        inside = np.nonzero((ref_edges > start) & (ref_edges < stop))[0][settle_edges:]
        if len(inside) == 0:
            raise NoiseError(f"no settled edge between {start:g} s and {stop:g} s")
        means.append(float(np.mean(delay[inside])))
    return -2 * np.pi * np.diff(means) / period, period


def kick_phases(node_edges, kick_centres):
    """Phase in cycles (0 to 1) of each kick after the node's last rising crossing."""
    node_edges = np.asarray(node_edges, dtype=float)
    kick_centres = np.asarray(kick_centres, dtype=float)
    index = np.searchsorted(node_edges, kick_centres) - 1
    if np.any(index < 0) or np.any(index + 1 >= len(node_edges)):
        raise NoiseError("a kick lies outside the node's crossings")
    start = node_edges[index]
    return (kick_centres - start) / (node_edges[index + 1] - start)


def periodic_interp(phase, table_phase, table_value):
    """Linear interpolation of a table over one cycle, wrapping at 0 and 1."""
    order = np.argsort(table_phase)
    x = np.asarray(table_phase, dtype=float)[order]
    y = np.asarray(table_value, dtype=float)[order]
    x = np.concatenate((x - 1, x, x + 1))
    y = np.concatenate((y, y, y))
    return np.interp(np.mod(phase, 1.0), x, y)


def linearity_error(small, large, ratio):
    """Largest difference of the large kicks scaled down and the small ones, share of the largest small one."""
    small = np.asarray(small, dtype=float)
    large = np.asarray(large, dtype=float)
    if small.shape != large.shape or len(small) == 0:
        raise NoiseError("the two kick series differ in length")
    peak = np.max(np.abs(small))
    if peak == 0:
        raise NoiseError("the small kicks left no phase shift")
    return float(np.max(np.abs(large / ratio - small)) / peak)


def ring_noise_coefficients(isf_phase, isf, point_phase, white, flicker, f_flicker, nodes):
    """White and flicker coefficients of a ring's phase noise from one node.

    isf is the sensitivity in rad/C at isf_phase. white[k] is the node's
    white current density (A^2/Hz) at point_phase[k], and flicker[d][k] device
    d's flicker density at f_flicker. Every node is taken to see the same
    sensitivity and noise shifted in phase, so the sums are nodes times one
    node's. Returns (a, b) with S_phi(f) = a / f^2 + b / f^3, one-sided.
    """
    point_phase = np.asarray(point_phase, dtype=float)
    h = periodic_interp(point_phase, isf_phase, isf)
    white = np.asarray(white, dtype=float)
    if white.shape != point_phase.shape:
        raise NoiseError("white noise and points differ in length")

    # White: rms of the sensitivity weighted by the noise
    a = nodes * float(np.mean(h ** 2 * white)) / (2 * np.pi) ** 2

    # Flicker: each device's mean effective sensitivity
    b = 0.0
    for values in flicker.values():
        values = np.asarray(values, dtype=float)
        if values.shape != point_phase.shape:
            raise NoiseError("flicker noise and points differ in length")
        amplitude = np.sqrt(values * f_flicker)
        b += float(np.mean(h * amplitude)) ** 2
    b *= nodes / (2 * np.pi) ** 2
    return a, b


def ring_phase_noise(frequency, coefficients):
    a, b = coefficients
    frequency = np.asarray(frequency, dtype=float)
    return a / frequency ** 2 + b / frequency ** 3


def supply_phase_noise(frequency, current_psd, hz_per_amp):
    """Phase noise of a free ring from the noise current into its supply."""
    frequency = np.asarray(frequency, dtype=float)
    return hz_per_amp ** 2 * np.asarray(current_psd, dtype=float) / frequency ** 2


def gated_psd(psd, white, duty):
    """Density of a noise current that reaches the loop for a share duty of each cycle.

    White noise passes as duty times its density, and the slow part above the
    white floor as duty squared, because its average over a cycle scales with
    the time it is on.
    """
    if not 0 <= duty <= 1:
        raise NoiseError(f"duty {duty} is not between 0 and 1")
    psd = np.asarray(psd, dtype=float)
    return duty * white + duty ** 2 * np.maximum(psd - white, 0.0)


def resistor_psd(resistance, temperature_c):
    """Thermal voltage density 4kTR in V^2/Hz."""
    if resistance <= 0:
        raise NoiseError(f"resistance {resistance} is not positive")
    return 4 * BOLTZMANN * (temperature_c + 273.15) * resistance


def charge_sequences(dphi, units, t_vco, i_pump, q_unit, units_balanced=16):
    """Per-cycle residual charge and charge dipole of the pump and the DAC.

    dphi is the divider's phase error at each comparison in VCO periods (late
    positive) and units the DAC units enabled in that comparison's window.
    The pump moves i_pump times the timing error with its centroid half that
    error after the comparison, and the DAC moves (units_balanced - units)
    times q_unit centred on it. A constant timing offset is added so that the
    mean residual is zero, as a locked loop settles. Returns the residual
    charge, the dipole (charge times time from the comparison) and the timing
    error, each per cycle.
    """
    dphi = np.asarray(dphi, dtype=float)
    units = np.asarray(units, dtype=float)
    if dphi.shape != units.shape or len(dphi) < 16:
        raise NoiseError("phase errors and codes must be equal and at least 16 long")
    q_dac = (units_balanced - units) * q_unit
    timing = dphi * t_vco
    timing = timing - (np.mean(timing) + np.mean(q_dac) / i_pump)
    q_pump = i_pump * timing
    return q_pump + q_dac, q_pump * timing / 2, timing


def fitted_charge_sequences(dphi, units, t_vco, charges, slope, units_balanced=16, tolerance=1e-21):
    """Per-cycle residual charge, charge dipole and timing error from fitted charge curves.

    dphi and units are as for charge_sequences. charges(timing, codes) gives
    the pump's and the DAC's charge of each cycle (C) for timing errors (s) and
    DAC codes (units less units_balanced). A constant timing offset is found
    so that the mean charge is zero, as a locked loop settles, by Newton steps
    on slope (the pump's charge per second of error). The pump's charge above
    its charge at zero error sits half the timing error after the comparison,
    and the DAC's on it.
    """
    dphi = np.asarray(dphi, dtype=float)
    units = np.asarray(units, dtype=float)
    if dphi.shape != units.shape or len(dphi) < 16:
        raise NoiseError("phase errors and codes must be equal and at least 16 long")
    if not slope > 0:
        raise NoiseError(f"pump slope {slope} is not positive")
    codes = units - units_balanced
    timing = dphi * t_vco
    timing = timing - np.mean(timing)

    # Settle the mean charge to zero
    for _ in range(50):
        pump, dac = charges(timing, codes)
        mean = float(np.mean(pump + dac))
        if abs(mean) < tolerance:
            break
        timing = timing - mean / slope
    else:
        raise NoiseError(f"the mean charge did not settle to zero ({mean * 1e15:.3g} fC left)")

    zero, _ = charges(np.zeros_like(timing), np.zeros_like(codes))
    return pump + dac, (pump - zero) * timing / 2, timing


def sequence_psd(values, rate, segments=4):
    """One-sided density of a per-cycle sequence, Welch with a Hann window and half overlap."""
    values = np.asarray(values, dtype=float)
    length = len(values) * 2 // (segments + 1)
    if length < 16:
        raise NoiseError(f"{len(values)} samples are too few for {segments} segments")
    window = np.hanning(length)
    step = length // 2
    starts = range(0, len(values) - length + 1, step)
    power = np.zeros(length // 2 + 1)
    for start in starts:
        part = values[start:start + length]
        spectrum = np.fft.rfft((part - np.mean(part)) * window)
        power += np.abs(spectrum) ** 2
    power /= len(starts) * rate * np.sum(window ** 2)
    power[1:] *= 2
    if length % 2 == 0:
        power[-1] /= 2
    return np.fft.rfftfreq(length, 1.0 / rate), power


def log_grid(f_low, f_high, per_decade=200):
    count = int(np.ceil(np.log10(f_high / f_low) * per_decade)) + 1
    return np.logspace(np.log10(f_low), np.log10(f_high), count)


def integrate_band(frequency, psd, f_low, f_high):
    """Integral of a density between f_low and f_high, log-log interpolated."""
    frequency = np.asarray(frequency, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if frequency[0] > f_low * (1 + 1e-9) or frequency[-1] < f_high * (1 - 1e-9):
        raise NoiseError(f"density covers {frequency[0]:g} to {frequency[-1]:g} Hz, "
                         f"not {f_low:g} to {f_high:g} Hz")
    if np.any(psd < 0) or not np.all(np.isfinite(psd)):
        raise NoiseError("density is negative or not finite")
    inside = frequency[(frequency > f_low) & (frequency < f_high)]
    grid = np.union1d(log_grid(f_low, f_high), inside)
    floor = 1e-300
    values = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(np.maximum(psd, floor))))
    return float(np.trapezoid(values, grid))


def jitter_seconds(frequency, phase_psd, f_carrier, f_low, f_high):
    """Rms jitter from a one-sided phase density in rad^2/Hz."""
    return np.sqrt(integrate_band(frequency, phase_psd, f_low, f_high)) / (2 * np.pi * f_carrier)


def band_average(frequency, psd, grid):
    """Density averaged over the bins between neighbouring grid points, log-interpolated where none fall."""
    frequency = np.asarray(frequency, dtype=float)
    psd = np.maximum(np.asarray(psd, dtype=float), 1e-300)
    values = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(psd)))
    edges = np.sqrt(grid[1:] * grid[:-1])
    edges = np.concatenate(([grid[0]], edges, [grid[-1]]))
    for index in range(len(grid)):
        inside = (frequency >= edges[index]) & (frequency < edges[index + 1])
        if np.count_nonzero(inside) > 1:
            values[index] = np.mean(psd[inside])
    return values


def single_sideband_dbc(phase_psd):
    return 10 * np.log10(np.maximum(np.asarray(phase_psd, dtype=float), 1e-300) / 2)


def worst(results):
    """Key and value of the largest value in a dict."""
    if not results:
        raise NoiseError("no results to pick the worst from")
    key = max(results, key=lambda name: results[name])
    return key, results[key]


def charge_psd(residual, dipole, rate, segments=2):
    """One-sided density of the current of per-cycle charges with their dipoles.

    A charge q at time d after its comparison is q at the comparison plus a
    dipole q d, which adds -j 2 pi f q d to its spectrum. Returns the
    frequencies and the current density in A^2/Hz.
    """
    residual = np.asarray(residual, dtype=float)
    dipole = np.asarray(dipole, dtype=float)
    if residual.shape != dipole.shape:
        raise NoiseError("residual and dipole sequences differ in length")
    length = len(residual) * 2 // (segments + 1)
    if length < 16:
        raise NoiseError(f"{len(residual)} samples are too few for {segments} segments")
    window = np.hanning(length)
    frequency = np.fft.rfftfreq(length, 1.0 / rate)
    power = np.zeros(len(frequency))
    starts = range(0, len(residual) - length + 1, length // 2)
    for start in starts:
        part = slice(start, start + length)
        charge = np.fft.rfft((residual[part] - np.mean(residual[part])) * window)
        moment = np.fft.rfft((dipole[part] - np.mean(dipole[part])) * window)
        power += np.abs(charge - 2j * np.pi * frequency * moment) ** 2
    power *= rate / (len(starts) * np.sum(window ** 2))
    power[1:] *= 2
    return frequency, power
