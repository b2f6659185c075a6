# Oscillator tuning table

from pathlib import Path

import numpy as np

WINDOW = (0.5, 1.3)
CENTRE = 0.9
COLUMNS = ["band", "vctrl", "f_hz"]
OPTIONAL = ["power_w"]
PUSHING_COLUMNS = ["band", "vctrl", "vdd", "f_hz"]


class TuningError(ValueError):
    pass


def _read_csv(path):
    """Read a comma-separated table into its header line, its lower-case names and
    (line number, line, values) for each row, every value a finite number."""
    path = Path(path)
    if not path.is_file():
        raise TuningError(f"{path}: no such file")
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise TuningError(f"{path}: empty file")
    header = [name.strip().lower() for name in lines[0].split(",")]
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split(",")
        if len(fields) != len(header):
            raise TuningError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise TuningError(f"{path}:{number}: non-numeric field in {line!r}") from None
        if not all(np.isfinite(values)):
            raise TuningError(f"{path}:{number}: non-finite value in {line!r}")
        rows.append((number, line, values))
    return lines[0], header, rows


def read_table(path, first_band=0):
    """Read tuning.csv into {band: {"vctrl", "f_hz"[, "power_w"]}} with vctrl ascending.

    Bands must run from first_band (0 for the whole bank) without a gap, each with
    at least two control voltages, and every frequency must be positive and
    rise with vctrl.
    """
    path = Path(path)
    first, header, parsed = _read_csv(path)

    # Check header
    if header[:3] != COLUMNS or any(name not in OPTIONAL for name in header[3:]):
        raise TuningError(f"{path}: header {first!r}, expected {','.join(COLUMNS + OPTIONAL)}")

    # Check rows
    rows = []
    for number, line, values in parsed:
        if values[0] != round(values[0]) or values[0] < 0:
            raise TuningError(f"{path}:{number}: band {line.split(',')[0]!r} is not a band number")
        if values[2] <= 0:
            raise TuningError(f"{path}:{number}: band {int(values[0])} did not oscillate at {values[1]} V")
        rows.append(values)
    if not rows:
        raise TuningError(f"{path}: no data rows")
    data = np.array(rows)

    # Group by band
    table = {}
    bands = sorted({int(band) for band in data[:, 0]})
    if bands != list(range(first_band, first_band + len(bands))):
        raise TuningError(f"{path}: bands {bands} do not run from {first_band} without a gap")
    for band in bands:
        part = data[data[:, 0] == band]
        part = part[np.argsort(part[:, 1])]
        if len(part) < 2 or len(np.unique(part[:, 1])) != len(part):
            raise TuningError(f"{path}: band {band} needs two or more distinct control voltages")
        if np.any(np.diff(part[:, 2]) <= 0):
            raise TuningError(f"{path}: band {band} frequency does not rise with vctrl")
        table[band] = {name: part[:, index] for index, name in enumerate(header) if index > 0}
    return table


def band_range(curve, window=WINDOW):
    """Lowest and highest frequency of one band over the control window."""
    low, high = window
    vctrl, freq = curve["vctrl"], curve["f_hz"]
    if vctrl[0] > low + 1e-9 or vctrl[-1] < high - 1e-9:
        raise TuningError(f"control voltages {vctrl[0]} to {vctrl[-1]} V do not cover {low} to {high} V")
    return float(np.interp(low, vctrl, freq)), float(np.interp(high, vctrl, freq))


def frequency_span(table, window=WINDOW):
    """Lowest and highest frequency that any band reaches in the window, in Hz."""
    ranges = [band_range(curve, window) for curve in table.values()]
    return min(low for low, _ in ranges), max(high for _, high in ranges)


def least_overlap(table, window=WINDOW):
    """Least overlap of adjacent bands in percent of the narrower span, and the lower band of that pair."""
    bands = sorted(table)
    if len(bands) < 2:
        raise TuningError("overlap needs two or more bands")
    worst = None
    for band in bands[:-1]:
        low_a, high_a = band_range(table[band], window)
        low_b, high_b = band_range(table[band + 1], window)
        shared = min(high_a, high_b) - max(low_a, low_b)
        pct = 100.0 * shared / min(high_a - low_a, high_b - low_b)
        if worst is None or pct < worst[0]:
            worst = (pct, band)
    return worst


def choose_band(table, f_target, centre=CENTRE, window=WINDOW):
    """Band and interpolated vctrl for f_target, preferring vctrl nearest centre."""
    best = None
    for band in sorted(table):
        curve = table[band]
        low, high = band_range(curve, window)
        if not low <= f_target <= high:
            continue
        vctrl = float(np.interp(f_target, curve["f_hz"], curve["vctrl"]))
        if best is None or abs(vctrl - centre) < abs(best[1] - centre):
            best = (band, vctrl)
    if best is None:
        raise TuningError(f"no band reaches {f_target / 1e6:.1f} MHz within {window[0]} to {window[1]} V")
    return best


def sweep_line(bands):
    """The oscillator bench's band loop narrowed to these bands, fastest first."""
    return "foreach band " + " ".join(str(band) for band in sorted(bands, reverse=True))


def check_sweep(table, f_target, centre=CENTRE, window=WINDOW):
    """Fail if f_target's band lies at an edge of a narrowed sweep.

    Adjacent bands sit about half the window apart in vctrl, so a band two steps from the chosen
    one reaches f_target, if at all, near an end of the window, farther from the centre than the
    chosen band. A chosen band with a swept band on each side is then the one that the whole
    sweep would give.
    """
    band, _ = choose_band(table, f_target, centre, window)
    lowest, highest = min(table), max(table)
    if (band == lowest and band > 0) or (band == highest and band < 15):
        raise TuningError(f"{f_target / 1e6:.1f} MHz falls in band {band}, at the edge of the bands swept "
                          f"({lowest} to {highest}); sweep more bands")
    return band


def gain_at(table, f_target, centre=CENTRE, window=WINDOW):
    """Oscillator gain in Hz/V at f_target on the chosen band."""
    band, vctrl = choose_band(table, f_target, centre, window)
    curve = table[band]
    return float(np.interp(vctrl, curve["vctrl"], np.gradient(curve["f_hz"], curve["vctrl"])))


def power_at(table, f_target, centre=CENTRE, window=WINDOW):
    """Supply power in W at f_target on the chosen band."""
    band, vctrl = choose_band(table, f_target, centre, window)
    curve = table[band]
    if "power_w" not in curve:
        raise TuningError("table has no power_w column")
    return float(np.interp(vctrl, curve["vctrl"], curve["power_w"]))


def read_pushing(path):
    """Read pushing.csv into (band, vctrl, vdd, f_hz) for one operating point, vdd ascending.

    Every row must hold the same band and control voltage, the supplies must be
    distinct, and every frequency must be positive.
    """
    path = Path(path)
    first, header, parsed = _read_csv(path)
    if header != PUSHING_COLUMNS:
        raise TuningError(f"{path}: header {first!r}, expected {','.join(PUSHING_COLUMNS)}")

    # Check rows
    rows = []
    for number, line, values in parsed:
        if values[3] <= 0:
            raise TuningError(f"{path}:{number}: no oscillation at vdd {values[2]} V")
        rows.append(values)
    if len(rows) < 2:
        raise TuningError(f"{path}: pushing needs two or more supplies, found {len(rows)}")
    data = np.array(rows)

    # Check that one operating point was run
    if len(np.unique(data[:, 0])) != 1 or len(np.unique(data[:, 1])) != 1:
        raise TuningError(f"{path}: rows hold more than one band or control voltage")
    if data[0, 0] != round(data[0, 0]) or data[0, 0] < 0:
        raise TuningError(f"{path}: band {data[0, 0]!r} is not a band number")
    data = data[np.argsort(data[:, 2])]
    if len(np.unique(data[:, 2])) != len(data):
        raise TuningError(f"{path}: supplies are not distinct")
    return int(data[0, 0]), float(data[0, 1]), data[:, 2], data[:, 3]


def supply_pushing(vdd, f_hz):
    """Frequency change per volt of supply in Hz/V, from a straight-line fit."""
    vdd = np.asarray(vdd, dtype=float)
    f_hz = np.asarray(f_hz, dtype=float)
    if len(vdd) < 2 or len(vdd) != len(f_hz):
        raise TuningError("pushing needs two or more supplies with one frequency each")
    if np.ptp(vdd) <= 0:
        raise TuningError("pushing needs distinct supplies")
    return float(np.polyfit(vdd, f_hz, 1)[0])
