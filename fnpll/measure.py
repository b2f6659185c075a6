# Waveform measurements

from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    pass


def read_whole_text(path):
    """Text of a file that must exist, hold something and end with a newline."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    text = path.read_text()
    if not text.strip():
        raise MeasureError(f"{path}: empty file")

    # A cut write leaves the last line without its newline.
    if not text.endswith("\n"):
        raise MeasureError(f"{path}: last line has no newline, file truncated")
    return text


def read_wrdata(path, names=None):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict with "time" and each of names (all columns when names is
    None). Vector names are matched without regard to case, because ngspice
    lowers them.
    """
    path = Path(path)
    text = read_whole_text(path)
    lines = text.splitlines()
    header = lines[0].split()
    if not header or header[0].lower() != "time":
        raise MeasureError(f"{path}: first line is not a vector-name header starting with time")
    columns = [name.lower() for name in header]
    if len(set(columns)) != len(columns):
        raise MeasureError(f"{path}: repeated vector names, write it with wr_singlescale set")

    # Locate requested columns
    wanted = header[1:] if names is None else list(names)
    index = {}
    for name in wanted:
        if name.lower() not in columns:
            raise MeasureError(f"{path}: no vector {name} in header {header}")
        index[name] = columns.index(name.lower())

    # Parse rows
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}:{number}: non-numeric field in {line.strip()!r}") from None
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two data rows")
    data = np.array(rows)

    # Check values and time axis
    if not np.all(np.isfinite(data)):
        row = int(np.nonzero(~np.all(np.isfinite(data), axis=1))[0][0]) + 2
        raise MeasureError(f"{path}:{row}: NaN or infinite value")
    time = data[:, 0]
    steps = np.diff(time)
    if np.any(steps <= 0):
        row = int(np.nonzero(steps <= 0)[0][0]) + 3
        raise MeasureError(f"{path}:{row}: time does not increase")

    result = {"time": time}
    for name, column in index.items():
        result[name] = data[:, column]
    return result


def _check_waveform(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise MeasureError("time and value arrays must be one-dimensional and of equal length")
    if len(t) < 2:
        raise MeasureError("waveform has fewer than two points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("waveform holds NaN or infinite values")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time does not increase")
    return t, v


def rising_edges(t, v, threshold):
    """Times where v crosses threshold upward, linearly interpolated."""
    t, v = _check_waveform(t, v)
    i = np.nonzero((v[:-1] < threshold) & (v[1:] >= threshold))[0]
    fraction = (threshold - v[i]) / (v[i + 1] - v[i])
    return t[i] + fraction * (t[i + 1] - t[i])


def falling_edges(t, v, threshold):
    """Times where v crosses threshold downward, linearly interpolated."""
    t, v = _check_waveform(t, v)
    return rising_edges(t, -v, -threshold)


def period_frequency(edges):
    """Frequency of each cycle between consecutive edges."""
    edges = np.asarray(edges, dtype=float)
    if len(edges) < 2:
        raise MeasureError("fewer than two edges")
    return 1.0 / np.diff(edges)


def frequency_error_ppm(edges, f_target, t_start, t_stop):
    """Mean frequency error in ppm from the first to the last edge in the window."""
    edges = np.asarray(edges, dtype=float)
    inside = edges[(edges >= t_start) & (edges <= t_stop)]
    if len(inside) < 2:
        raise MeasureError(f"{len(inside)} edges between {t_start:g} s and {t_stop:g} s, need 2")
    frequency = (len(inside) - 1) / (inside[-1] - inside[0])
    return (frequency / f_target - 1.0) * 1e6


def fitted_frequency_error_ppm(edges, f_target, t_start, t_stop, cycles_per_edge=1):
    """Frequency error in ppm from a least-squares line through the edges in the window.

    Edge k is taken as cycle k times cycles_per_edge, so a divided clock whose
    edges are exact oscillator edges gives the oscillator's frequency. The fit
    averages the phase ripple that an end-to-end count would carry.
    """
    edges = np.asarray(edges, dtype=float)
    inside = edges[(edges >= t_start) & (edges <= t_stop)]
    if len(inside) < 3:
        raise MeasureError(f"{len(inside)} edges between {t_start:g} s and {t_stop:g} s, need 3")
    cycles = np.arange(len(inside)) * cycles_per_edge
    centred = inside - inside.mean()
    frequency = np.sum(centred * (cycles - cycles.mean())) / np.sum(centred ** 2)
    return (frequency / f_target - 1.0) * 1e6


def reference_cycle_frequency(osc_edges, ref_edges):
    """Oscillator frequency over each reference cycle.

    The oscillator's cycle count is interpolated linearly between its edges
    at every reference edge, so a cycle gives a fractional count. Returns the
    middle time of each reference cycle and the frequency over it. Only
    reference cycles covered by oscillator edges are kept.
    """
    osc_edges = np.asarray(osc_edges, dtype=float)
    ref_edges = np.asarray(ref_edges, dtype=float)
    if len(osc_edges) < 2:
        raise MeasureError("fewer than two oscillator edges")
    if np.any(np.diff(osc_edges) <= 0) or np.any(np.diff(ref_edges) <= 0):
        raise MeasureError("edge times do not increase")

    covered = ref_edges[(ref_edges >= osc_edges[0]) & (ref_edges <= osc_edges[-1])]
    if len(covered) < 2:
        raise MeasureError("fewer than two reference edges inside the oscillator record")

    # Interpolate cycle count
    count = np.interp(covered, osc_edges, np.arange(len(osc_edges), dtype=float))
    middle = 0.5 * (covered[:-1] + covered[1:])
    return middle, np.diff(count) / np.diff(covered)


def cycle_frequency_error(osc_edges, ref_edges, f_target):
    """Oscillator frequency error in ppm over each reference cycle."""
    middle, frequency = reference_cycle_frequency(osc_edges, ref_edges)
    return middle, (frequency / f_target - 1.0) * 1e6


def largest_difference_pct(t, a, t2, b):
    """Largest |a - b| over the common time span, in percent of the peak |a|.

    Both responses are interpolated linearly onto the union of their sample
    times inside the span they share.
    """
    t, a = _check_waveform(t, a)
    t2, b = _check_waveform(t2, b)
    start = max(t[0], t2[0])
    stop = min(t[-1], t2[-1])
    if stop <= start:
        raise MeasureError("the two responses share no time span")

    # Build common grid
    grid = np.union1d(t, t2)
    grid = grid[(grid >= start) & (grid <= stop)]
    peak = np.max(np.abs(a))
    if peak == 0:
        raise MeasureError("first response is zero everywhere")
    difference = np.abs(np.interp(grid, t, a) - np.interp(grid, t2, b))
    return 100.0 * float(np.max(difference)) / peak


def mean_power_mw(t, i_supply, vdd, t_start, t_stop):
    """Mean power in mW drawn from a supply over a window.

    i_supply is the supply source's ngspice branch current, i(vdd), which
    ngspice counts positive into the source's + terminal. A supply that
    delivers power therefore shows a negative i(vdd), and it gives a positive
    result here.
    """
    t, i_supply = _check_waveform(t, i_supply)
    if not t_stop > t_start:
        raise MeasureError("window stop must be later than its start")
    if t_start < t[0] or t_stop > t[-1]:
        raise MeasureError(f"window {t_start:g} s to {t_stop:g} s lies outside the record "
                           f"{t[0]:g} s to {t[-1]:g} s")

    # Clip to window
    inside = (t > t_start) & (t < t_stop)
    times = np.concatenate(([t_start], t[inside], [t_stop]))
    current = np.interp(times, t, i_supply)

    # Average by trapezoids
    charge = float(np.sum(0.5 * (current[1:] + current[:-1]) * np.diff(times)))
    return -vdd * charge / (t_stop - t_start) * 1e3
