# Fractional spur by the mixed per-cycle method

import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from fnpll import linear, noise, spectrum
from fnpll.measure import MeasureError, read_whole_text

F_REF = 50e6
UNITS = 32
BALANCED = 16
WINDOW = 5e-9
BAND = (100e3, 2.5e6)

# Comparisons dropped at the start of each record
# The loop's response to a charge has died away well within 20 us, so what the circular
# transform wraps from the record's end into its start is dropped with them.
SETTLE = 1024
# Bins between a spur and the carrier, at the least
CARRIER_BINS = 8


class SpurError(MeasureError):
    pass


# Unit mismatch

@dataclass(frozen=True)
class Mismatch:
    """Each unit's current and the 16-unit source's, as a share of their nominal currents."""

    units: np.ndarray
    source: float

    def __post_init__(self):
        units = np.asarray(self.units, dtype=float)
        if units.shape != (UNITS,) or not np.all(np.isfinite(units)) or np.any(units <= 0):
            raise SpurError(f"unit scales must be {UNITS} positive numbers")
        if not (np.isfinite(self.source) and self.source > 0):
            raise SpurError(f"source scale {self.source!r} is not positive")
        object.__setattr__(self, "units", units)
        object.__setattr__(self, "source", float(self.source))

    @classmethod
    def nominal(cls):
        return cls(np.ones(UNITS), 1.0)

    def spread(self):
        """Rms departure of the units from their own mean, as a share of it."""
        return float(np.std(self.units) / np.mean(self.units))


def read_unit_sweep(path, units=UNITS):
    """out's current with no unit and then with each unit alone enabled, from the unit deck's table.

    The table is wrdata's: a header naming the selector and the current, then the selector
    from -1 (no unit) to units - 1 with the current into the measuring source.
    """
    text = read_whole_text(path)
    lines = text.splitlines()
    if len(lines[0].split()) != 2:
        raise SpurError(f"{path}: header {lines[0]!r} is not two vector names")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != 2:
            raise SpurError(f"{path}:{number}: {len(fields)} fields, not 2")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise SpurError(f"{path}:{number}: non-numeric field in {line.strip()!r}") from None
    data = np.array(rows)
    if len(data) != units + 1 or not np.allclose(data[:, 0], np.arange(-1, units)):
        raise SpurError(f"{path}: {len(data)} rows, not the selector -1 to {units - 1}")
    if not np.all(np.isfinite(data[:, 1])):
        raise SpurError(f"{path}: NaN or infinite current")
    return data[:, 1]


def unit_currents(sweep):
    """Source current and each unit's current from a unit sweep."""
    sweep = np.asarray(sweep, dtype=float)
    source = sweep[0]
    units = source - sweep[1:]
    if source <= 0 or np.any(units <= 0):
        raise SpurError("the source or a unit carries no current into out")
    return source, units


def unit_mismatch(draw, nominal):
    """Mismatch of a drawn unit sweep against the nominal sweep at the same corner.

    A nominal sweep of the source and one unit stands for every unit, which are alike.
    """
    draw_source, draw_units = unit_currents(draw)
    nominal_source, nominal_units = unit_currents(nominal)
    return Mismatch(draw_units / nominal_units, draw_source / nominal_source)


def mismatch_charges(enables, mismatch, unit_charge):
    """DAC charge (C) of each cycle beyond the nominal units' charge.

    enables is the (cycles, 32) array of enabled units. The source gives 16 units and each
    enabled unit takes one, each scaled by its own mismatch, so the departure is the unit
    charge times 16 (source - 1) less the sum of (scale - 1) over the enabled units.
    """
    enables = np.asarray(enables, dtype=float)
    if enables.ndim != 2 or enables.shape[1] != UNITS:
        raise SpurError(f"enables must be a (cycles, {UNITS}) array")
    return unit_charge * (BALANCED * (mismatch.source - 1) - enables @ (mismatch.units - 1))


# Charge models of a cycle

class CurveCharges:
    """Pump and DAC charge of each cycle from the pulsed curves and the units' mismatch.

    fit is a pulsed.CodeFit: the pump's measured curve through zero and the DAC's codes, whose
    charges come from nominal units. Each cycle then adds what its own enabled units and the
    source depart from nominal.
    """

    def __init__(self, fit, mismatch, enables):
        self.fit = fit
        self.slope = fit.slope
        self.extra = mismatch_charges(enables, mismatch, fit.unit)

    def __call__(self, timing, codes):
        pump, dac = self.fit.charges(timing, codes)
        if len(pump) != len(self.extra):
            raise SpurError(f"{len(pump)} cycles against {len(self.extra)} cycles of enables")
        return pump, dac + self.extra


class LineCharges:
    """Pump and DAC charge of each cycle on the straight lines of the behavioural model.

    The pump gives up (A) for a late divider and down for an early one, and both for the
    detector's reset time, so a late error t gives up t plus (up - down) reset. Each enabled unit
    takes its own current and the source gives 16 units' worth, both for the window.
    """

    def __init__(self, up, down, reset, unit_currents, source_current, enables, window=WINDOW):
        if not (up > 0 and down > 0 and reset >= 0 and source_current > 0):
            raise SpurError("pump currents and the source must be positive and the reset time not negative")
        unit_currents = np.asarray(unit_currents, dtype=float)
        if unit_currents.shape != (UNITS,) or np.any(unit_currents <= 0):
            raise SpurError(f"unit currents must be {UNITS} positive numbers")
        enables = np.asarray(enables, dtype=float)
        if enables.ndim != 2 or enables.shape[1] != UNITS:
            raise SpurError(f"enables must be a (cycles, {UNITS}) array")
        self.up, self.down, self.reset = up, down, reset
        self.slope = 0.5 * (up + down)
        self.dac = window * (source_current - enables @ unit_currents)

    def __call__(self, timing, codes):
        timing = np.asarray(timing, dtype=float)
        if len(timing) != len(self.dac):
            raise SpurError(f"{len(timing)} cycles against {len(self.dac)} cycles of enables")
        pump = np.where(timing >= 0, self.up * timing, self.down * timing) + (self.up - self.down) * self.reset
        return pump, self.dac.copy()


# Loop

def output_phase(loop, residual, dipole):
    """Output phase (rad) at each comparison from per-cycle charges (C) and their dipoles (C s).

    Each cycle's charge is a current of charge times the reference rate in the loop's band, and
    its dipole adds -j 2 pi f times the dipole, as in noise.charge_psd. The sequence goes through
    the pump transfer of the sampled loop bin by bin, so the result is circular: the caller drops
    the first comparisons, into which the end of the record wraps.
    """
    residual = np.asarray(residual, dtype=float)
    dipole = np.asarray(dipole, dtype=float)
    if residual.shape != dipole.shape or residual.ndim != 1 or len(residual) < 64:
        raise SpurError("charges and dipoles must be equal sequences of 64 or more")
    if not (np.all(np.isfinite(residual)) and np.all(np.isfinite(dipole))):
        raise SpurError("NaN or infinite charge")
    rate = loop.f_ref
    frequency = np.fft.rfftfreq(len(residual), 1.0 / rate)
    current = rate * (np.fft.rfft(residual - residual.mean())
                      - 2j * np.pi * frequency * np.fft.rfft(dipole - dipole.mean()))
    transfer = np.zeros(len(frequency), dtype=complex)
    transfer[1:] = linear.pump_transfer(loop, frequency[1:])
    return np.fft.irfft(transfer * current, len(residual))


@dataclass(frozen=True)
class Result:
    """Largest in-band spur of one sequence, the noise floor around it, and what made them."""

    spur: spectrum.Spur
    floor_dbc: float
    phase: np.ndarray
    timing: np.ndarray
    residual: np.ndarray


def check_record(count, word, rate=F_REF, f_low=BAND[0]):
    """Fail when a record of count comparisons puts the band's low end or the word's spur too close to the carrier."""
    resolution = rate / count
    if f_low < CARRIER_BINS * resolution:
        raise SpurError(f"{count} comparisons give {resolution:.0f} Hz bins, so {f_low:g} Hz lies within "
                        f"{CARRIER_BINS} bins of the carrier")
    fraction = abs(word - round(word))
    if 0 < fraction * rate < CARRIER_BINS * resolution:
        raise SpurError(f"N.f = {word}: the fractional spur at {fraction * rate:.0f} Hz lies within "
                        f"{CARRIER_BINS} bins of {resolution:.0f} Hz of the carrier")


def measure_spur(loop, sequence, charges, settle=SETTLE, band=BAND):
    """Largest spur in the band of one logic sequence under a charge model.

    sequence is a sequences.Sequence and charges a CurveCharges or LineCharges made on its
    enables. The lock offset that zeroes the mean charge and the doublets come from
    noise.fitted_charge_sequences; the output phase from output_phase, with the first settle
    comparisons dropped, and the spur from a Blackman-Harris window on the rest, with the floor
    of the bins around it. A band without a local maximum holds no tone, and its strongest lobe
    stands in as the bound on one.
    """
    t_vco = 1.0 / (loop.ratio * loop.f_ref)
    residual, dipole, timing = noise.fitted_charge_sequences(sequence.phase, sequence.units, t_vco, charges,
                                                             charges.slope)
    phase = output_phase(loop, residual, dipole)[settle:]
    check_record(len(phase), sequence.word, loop.f_ref, band[0])
    frequency, bins, window_power = spectrum.sequence_spectrum(phase, loop.f_ref)
    try:
        largest = spectrum.largest_tone(frequency, bins, len(phase), window_power, *band)
    except spectrum.NoPeakError:
        largest = spectrum.band_ceiling(frequency, bins, len(phase), window_power, *band)
    floor = spectrum.floor_dbc(frequency, bins, len(phase), window_power, largest.offset_hz)
    return Result(largest, floor, phase, timing, residual)


def worst_word(results, cancel):
    """Word and Result of the highest spur among {(word, cancel): Result} with that cancellation."""
    levels = {word: result.spur.level_dbc for (word, on), result in results.items() if on == cancel}
    word, _ = noise.worst(levels)
    return word, results[(word, cancel)]


# Behavioural model's own values

def subckt_defaults(path, name):
    """Default parameters of a subcircuit in a SPICE file, as numbers."""
    text = read_whole_text(path)
    lines = text.splitlines()
    start = next((index for index, line in enumerate(lines)
                  if re.match(rf"^\s*\.subckt\s+{re.escape(name)}\s", line, re.IGNORECASE)), None)
    if start is None:
        raise SpurError(f"{Path(path).name} has no subcircuit {name}")
    header = lines[start]
    for line in lines[start + 1:]:
        if not line.startswith("+"):
            break
        header += " " + line[1:]
    values = {}
    for key, value in re.findall(r"(\w+)=(\S+)", header):
        try:
            values[key.lower()] = parse_number(value)
        except SpurError:
            continue
    return values


SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def parse_number(text):
    """A SPICE number with its scale suffix (6.5k, 0.83p, 10m, 1meg)."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?", text.strip().lower())
    if not match:
        raise SpurError(f"{text!r} is not a SPICE number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def model_values(fit, mismatch, flt, gain, f_out, kvco, vctrl, switch_resistance, ipump=10e-6):
    """Values of the behavioural model that match the mixed method's fit, for fnpll.modelcheck.

    The pump's up and down slopes and the unit charge over the window become currents, the
    mismatch goes to the units and the source, and the fitted filter's R1, which holds the
    isolation switch, loses the model's own switch.
    """
    step = ipump * (fit.code + 1)
    r1 = flt.r1 - switch_resistance
    if r1 <= 0:
        raise SpurError(f"the fitted R1 of {flt.r1:.0f} Ohm is less than the model's switch")
    values = {"f0": f_out, "kvco": kvco, "v0": vctrl, "ipump": ipump, "up_scale": fit.up / step,
              "dn_scale": fit.down / step, "iunit": fit.unit / WINDOW, "source_scale": mismatch.source,
              "c1": flt.c1, "r1": r1, "c2": flt.c2, "r3": flt.r3, "c3": flt.c3, "gain": int(gain)}
    values.update({f"unit{index}": float(scale) for index, scale in enumerate(mismatch.units)})
    return values


def line_charges(values, code, reset, enables, window=WINDOW):
    """LineCharges of the behavioural model's values at a pump code."""
    step = values["ipump"] * (code + 1)
    units = values["iunit"] * np.array([values[f"unit{index}"] for index in range(UNITS)])
    return LineCharges(step * values["up_scale"], step * values["dn_scale"], reset, units,
                       BALANCED * values["iunit"] * values["source_scale"], enables, window)


def line_loop(values, code, word, switch_resistance):
    """Sampled loop of the behavioural model's values, its R1 in series with the model's switch."""
    flt = linear.Filter(values["r1"] + switch_resistance, values["c1"], values["c2"], values["r3"], values["c3"])
    icp = values["ipump"] * (code + 1) * 0.5 * (values["up_scale"] + values["dn_scale"])
    return linear.Loop(flt, icp, values["kvco"], word)
