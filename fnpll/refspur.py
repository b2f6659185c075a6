# Reference ripple and spur

from pathlib import Path

import numpy as np

from fnpll.measure import MeasureError, read_whole_text

POINTS_PER_CYCLE = 400
CODE_COLUMNS = ["cycle", "edge_ns", "ratio", "phase", "units"]
LOAD_COLUMNS = ["vctrl", "f_hz", "transfer_re", "transfer_im", "c_ring_f"]
PHASE_ONE = 2 ** 20


def _waveform(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or len(time) < 2:
        raise MeasureError("time and value must be one-dimensional, of equal length and two points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("waveform holds NaN or infinite values")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time does not increase")
    return time, value


def _window(time, t_start, cycles, period):
    if cycles < 1 or cycles != int(cycles):
        raise MeasureError(f"{cycles} cycles, need a whole number of one or more")
    t_stop = t_start + cycles * period
    if t_start < time[0] or t_stop > time[-1] * (1 + 1e-12):
        raise MeasureError(f"window {t_start:g} s to {t_stop:g} s lies outside the record "
                           f"{time[0]:g} s to {time[-1]:g} s")
    return t_stop


def harmonic_phasors(time, value, f_ref, t_start, cycles, harmonics=5, points_per_cycle=POINTS_PER_CYCLE):
    """Complex peak phasor V_k of harmonics 1 to harmonics of f_ref over whole reference cycles.

    The waveform is taken as the real part of V_k exp(j 2 pi k f_ref (t - t_start)).
    It is resampled evenly from t_start over the given number of cycles and
    fitted by least squares with an offset, a straight line and a cosine and a
    sine at each harmonic, so that a slow drift does not leak into the
    harmonics.
    """
    time, value = _waveform(time, value)
    if f_ref <= 0:
        raise MeasureError("reference frequency must be positive")
    if harmonics < 1 or 2 * harmonics >= points_per_cycle:
        raise MeasureError(f"{harmonics} harmonics cannot be fitted with {points_per_cycle} points a cycle")
    period = 1.0 / f_ref
    _window(time, t_start, cycles, period)

    # Resample on an even grid of whole cycles
    count = int(cycles) * points_per_cycle
    grid = t_start + np.arange(count) * (period / points_per_cycle)
    samples = np.interp(grid, time, value)

    # Fit offset, line and harmonics
    elapsed = (grid - t_start) / (cycles * period)
    columns = [np.ones(count), elapsed - 0.5]
    for k in range(1, harmonics + 1):
        angle = 2 * np.pi * k * f_ref * (grid - t_start)
        columns += [np.cos(angle), np.sin(angle)]
    basis = np.array(columns).T
    solution, _, rank, _ = np.linalg.lstsq(basis, samples, rcond=None)
    if rank < basis.shape[1]:
        raise MeasureError("harmonic fit is singular")
    return solution[2::2] - 1j * solution[3::2]


def charge_ripple(charge, transfer, f_ref, delay):
    """Phasors of the ripple that a charge injected once a cycle leaves, for each harmonic.

    transfer holds the voltage per ampere at each harmonic (1, 2, ...) from
    the injection node, and delay is the injection time after the start of the
    window that the phasors are taken against.
    """
    transfer = np.asarray(transfer, dtype=complex)
    if transfer.ndim != 1 or len(transfer) == 0 or not np.all(np.isfinite(transfer)):
        raise MeasureError("transfer must be a non-empty list of finite numbers")
    if f_ref <= 0:
        raise MeasureError("reference frequency must be positive")
    harmonics = np.arange(1, len(transfer) + 1)
    return 2 * charge * f_ref * transfer * np.exp(-2j * np.pi * harmonics * f_ref * delay)


def sideband_dbc(kvco, amplitudes, f_ref):
    """Narrowband FM sideband of each harmonic in dBc, 20 log10(KVCO A_k / (2 k f_ref)).

    amplitudes holds the peak ripple of harmonics 1, 2, ... in volts and kvco
    the oscillator's gain in Hz/V.
    """
    amplitudes = np.asarray(amplitudes, dtype=float)
    if kvco <= 0 or f_ref <= 0:
        raise MeasureError("oscillator gain and reference frequency must be positive")
    if amplitudes.ndim != 1 or len(amplitudes) == 0 or not np.all(np.isfinite(amplitudes)):
        raise MeasureError("ripple amplitudes must be a non-empty list of finite numbers")
    if np.any(amplitudes <= 0):
        raise MeasureError("a ripple amplitude of zero or less cannot give a sideband level")
    harmonics = np.arange(1, len(amplitudes) + 1)
    beta = kvco * amplitudes / (harmonics * f_ref)
    return 20 * np.log10(beta / 2)


def worst_sideband(levels):
    """Harmonic number (from 1) and level of the highest sideband."""
    levels = np.asarray(levels, dtype=float)
    if levels.ndim != 1 or len(levels) == 0 or not np.all(np.isfinite(levels)):
        raise MeasureError("sideband levels must be a non-empty list of finite numbers")
    index = int(np.argmax(levels))
    return index + 1, float(levels[index])


def mean_cycle_charge(time, charge, t_start, cycles, period):
    """Net charge a cycle over whole cycles from t_start, from a charge waveform."""
    time, charge = _waveform(time, charge)
    t_stop = _window(time, t_start, cycles, period)
    return float(np.interp(t_stop, time, charge) - np.interp(t_start, time, charge)) / cycles


def lock_offset(ref_edges, div_edges, divider_phase):
    """Mean of divider edge less ref_pfd edge, each less its own fractional phase, in seconds.

    ref_edges and div_edges hold one edge a cycle, in the same cycles, and
    divider_phase the ideal divider's phase of each edge in seconds (its
    accumulated phase times the VCO period). A late divider is positive.
    """
    ref_edges = np.asarray(ref_edges, dtype=float)
    div_edges = np.asarray(div_edges, dtype=float)
    divider_phase = np.asarray(divider_phase, dtype=float)
    if len(ref_edges) == 0 or not (ref_edges.shape == div_edges.shape == divider_phase.shape):
        raise MeasureError("edge lists and phases must be of equal, non-zero length")
    offsets = div_edges - ref_edges - divider_phase
    if not np.all(np.isfinite(offsets)):
        raise MeasureError("edges or phases hold NaN or infinite values")
    return float(np.mean(offsets))


def read_load(path, f_ref, harmonics):
    """Read the load table: control voltages, ring input capacitance and transfer at each harmonic.

    Returns (vctrl, capacitance, transfer) with vctrl ascending, one
    capacitance (at f_ref) for each level and a row of complex transfers at
    harmonics 1 to harmonics of f_ref for each level.
    """
    path = Path(path)
    text = read_whole_text(path)
    lines = text.splitlines()
    if lines[0].split(",") != LOAD_COLUMNS:
        raise MeasureError(f"{path}: header {lines[0]!r}, expected {','.join(LOAD_COLUMNS)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split(",")
        if len(fields) != len(LOAD_COLUMNS):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {len(LOAD_COLUMNS)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: non-numeric field in {line.strip()!r}") from None
        if not all(np.isfinite(values)):
            raise MeasureError(f"{path}:{number}: non-finite value")
        rows.append(values)
    if not rows:
        raise MeasureError(f"{path}: no data rows")
    data = np.array(rows)

    # One row a harmonic at each level
    levels = np.unique(data[:, 0])
    wanted = f_ref * np.arange(1, harmonics + 1)
    capacitance = []
    transfer = []
    for level in levels:
        part = data[data[:, 0] == level]
        row = []
        for frequency in wanted:
            match = part[np.isclose(part[:, 1], frequency, rtol=1e-6)]
            if len(match) != 1:
                raise MeasureError(f"{path}: {len(match)} rows at {level} V and {frequency / 1e6:g} MHz, expected 1")
            row.append(match[0, 2] + 1j * match[0, 3])
            if frequency == wanted[0]:
                capacitance.append(match[0, 4])
        transfer.append(row)
    capacitance = np.array(capacitance)
    if np.any(capacitance <= 0):
        raise MeasureError(f"{path}: ring input capacitance of zero or less")
    if len(levels) < 2:
        raise MeasureError(f"{path}: fewer than two control voltages")
    return levels, capacitance, np.array(transfer)


def read_codes(path):
    """Read the logic's log of divider edges: {column: array}, one row a reference cycle.

    Columns are the cycle, the divider edge time in ns, the ratio latched at
    that edge, the divider's phase in 2^-20 VCO periods and the units enabled
    for that comparison. Cycles must follow each other without a gap.
    """
    path = Path(path)
    text = read_whole_text(path)
    lines = text.splitlines()
    if lines[0].split() != CODE_COLUMNS:
        raise MeasureError(f"{path}: header {lines[0]!r}, expected {' '.join(CODE_COLUMNS)}")

    # Parse rows
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(CODE_COLUMNS):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {len(CODE_COLUMNS)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}:{number}: non-numeric field in {line.strip()!r}") from None
    if not rows:
        raise MeasureError(f"{path}: no data rows")
    data = np.array(rows)

    # Check order and ranges
    if np.any(np.diff(data[:, 0]) != 1):
        raise MeasureError(f"{path}: cycles do not follow each other")
    if np.any(np.diff(data[:, 1]) <= 0):
        raise MeasureError(f"{path}: edge times do not increase")
    if np.any((data[:, 4] < 0) | (data[:, 4] > 32)):
        raise MeasureError(f"{path}: unit count outside 0 to 32")
    return {name: data[:, index] for index, name in enumerate(CODE_COLUMNS)}
