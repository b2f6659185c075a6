# Pulsed pump and DAC fits

from dataclasses import dataclass

import numpy as np

from .measure import MeasureError

UNIT_CURRENT = 10e-6


class PumpError(MeasureError):
    pass


def _finite_pair(first, second, names):
    first = np.asarray(first, dtype=float)
    second = np.asarray(second, dtype=float)
    if first.ndim != 1 or first.shape != second.shape:
        raise PumpError(f"{names} must be one-dimensional and of equal length")
    if not (np.all(np.isfinite(first)) and np.all(np.isfinite(second))):
        raise PumpError(f"{names} hold NaN or infinite values")
    return first, second


def cycle_charges(time, current, ref_edges, div_edges, count, before=7e-9, after=13e-9):
    """Phase error (s) and charge into out (C) of the first count reference cycles.

    Cycle k runs from before ahead of the k-th ref_pfd edge to after it. Its
    error is the nearest divider edge less that ref_pfd edge, so a late divider
    is positive. Every cycle must lie inside the record.
    """
    time, current = _finite_pair(time, current, "time and current")
    if len(time) < 2 or np.any(np.diff(time) <= 0):
        raise PumpError("time must increase over two or more points")
    ref_edges = np.asarray(ref_edges, dtype=float)
    div_edges = np.asarray(div_edges, dtype=float)
    if len(ref_edges) < count:
        raise PumpError(f"{len(ref_edges)} ref_pfd edges for {count} cycles")
    if len(div_edges) == 0:
        raise PumpError("no divider edge")
    ref_edges = ref_edges[:count]
    if ref_edges[0] - before < time[0] or ref_edges[-1] + after > time[-1]:
        raise PumpError(f"cycles from {(ref_edges[0] - before) * 1e9:.2f} to {(ref_edges[-1] + after) * 1e9:.2f} ns "
                        f"run past the record ({time[0] * 1e9:.2f} to {time[-1] * 1e9:.2f} ns)")

    cumulative = np.concatenate([[0.0], np.cumsum(0.5 * (current[1:] + current[:-1]) * np.diff(time))])
    starts = np.interp(ref_edges - before, time, cumulative)
    ends = np.interp(ref_edges + after, time, cumulative)
    nearest = div_edges[np.argmin(np.abs(div_edges[None, :] - ref_edges[:, None]), axis=1)]
    return nearest - ref_edges, ends - starts


@dataclass(frozen=True)
class Side:
    """Line through the steps near zero and the errors of one sign: slope in A, offset in C."""

    slope: float
    offset: float


def pump_side(errors, charges, sign, least=20e-12, positive=True):
    """Fit the charge of the errors of one sign (+1 late, -1 early) and the steps near zero.

    The slope is a least-squares line through every step of that sign and the
    steps within half of least of zero. The side needs a step near zero and
    two steps of least or more. With positive, a slope that is not positive
    fails.
    """
    errors, charges = _finite_pair(errors, charges, "errors and charges")
    if sign not in (1, -1):
        raise PumpError(f"sign {sign} is neither +1 nor -1")
    near = np.abs(errors) < 0.5 * least
    side = sign * errors >= least
    if not np.any(near) or np.count_nonzero(side) < 2:
        raise PumpError(f"the {'late' if sign > 0 else 'early'} side needs a zero-error step and two steps "
                        f"of {least * 1e12:.0f} ps or more")
    used = near | (sign * errors > 0)
    slope, offset = np.polyfit(errors[used], charges[used], 1)
    if positive and slope <= 0:
        raise PumpError(f"the charge falls as the divider moves later on the "
                        f"{'late' if sign > 0 else 'early'} side ({slope * 1e6:.1f} uA): wrong sign")
    return Side(float(slope), float(offset))


def zero_charge(errors, charges, up, down, near=10e-12):
    """Charge at zero error from the steps within near of zero, each moved along its side's slope."""
    errors, charges = _finite_pair(errors, charges, "errors and charges")
    close = np.abs(errors) < near
    if not np.any(close):
        raise PumpError("no step near zero error")
    slope = np.where(errors[close] >= 0, up, down)
    return float(np.mean(charges[close] - slope * errors[close]))


def chord_error(errors, charges, zero, slope, sign, least=20e-12):
    """Largest relative difference between a chord slope and slope on one side.

    A chord runs from the charge at zero error to a step of least or more of
    that sign, so a pulse whose charge grows faster than its width at first
    shows as chords above the fitted slope.
    """
    errors, charges = _finite_pair(errors, charges, "errors and charges")
    side = sign * errors >= least
    if not np.any(side) or slope <= 0:
        raise PumpError("no step of that sign to take a chord to, or a slope that is not positive")
    chords = (charges[side] - zero) / errors[side]
    return float(np.max(np.abs(chords / slope - 1)))


def line_departure(errors, charges, zero, up, down):
    """Largest distance (C) of the steps from two lines through the zero-error charge.

    A late step is taken against the line of slope up and an early one
    against down, so the figure is the bend that two straight sides miss.
    """
    errors, charges = _finite_pair(errors, charges, "errors and charges")
    if len(errors) == 0:
        raise PumpError("no step to compare with the lines")
    if up <= 0 or down <= 0:
        raise PumpError(f"slopes {up} and {down} must be positive")
    lines = zero + np.where(errors >= 0, up, down) * errors
    return float(np.max(np.abs(charges - lines)))


def code_ratio(slope, code):
    """Charge per unit of phase error against (code + 1) x 10 uA."""
    if code < 0 or code > 15:
        raise PumpError(f"pump code {code} is outside 0 to 15")
    return slope / ((code + 1) * UNIT_CURRENT)


@dataclass(frozen=True)
class DacFit:
    """Straight line through the DAC codes: unit charge and largest deviation in C."""

    unit: float
    offset: float
    deviation: float


def dac_fit(codes, charges):
    """Fit charge against DAC code. unit is the charge that one more unit removes (positive)."""
    codes, charges = _finite_pair(codes, charges, "codes and charges")
    if len(np.unique(codes)) < 3:
        raise PumpError("the DAC fit needs three or more codes")
    slope, offset = np.polyfit(codes, charges, 1)
    if slope >= 0:
        raise PumpError(f"the charge rises with the DAC code ({slope * 1e15:.2f} fC a code): wrong sign")
    deviation = float(np.max(np.abs(charges - (offset + slope * codes))))
    return DacFit(float(-slope), float(offset), deviation)


def wrong_signs(steps, reference, expected):
    """Count the steps whose charge less reference differs in sign from expected (zeros skipped)."""
    steps, expected = _finite_pair(steps, expected, "charges and expected signs")
    moved = steps - reference
    keep = expected != 0
    return int(np.count_nonzero(np.sign(moved[keep]) != np.sign(expected[keep])))


def mash_phase(fraction, cycles, bits=20):
    """Accumulated phase error of a MASH 1-1-1 in VCO periods, a late divider positive."""
    if not 0 < fraction < 1:
        raise PumpError(f"fraction {fraction} is not inside 0 to 1")
    modulus = 1 << bits
    word = int(round(fraction * modulus))
    sums = [0, 0, 0]
    carries = [[0, 0], [0, 0], [0, 0]]
    output = np.empty(cycles)
    for n in range(cycles):
        carry = []
        value = word
        for stage in range(3):
            total = sums[stage] + value
            sums[stage] = total % modulus
            carry.append(total // modulus)
            value = sums[stage]
        # y = c1 + (1 - z^-1) c2 + (1 - z^-1)^2 c3
        y = carry[0] + carry[1] - carries[1][0] + carry[2] - 2 * carries[2][0] + carries[2][1]
        for stage in range(3):
            carries[stage] = [carry[stage], carries[stage][0]]
        output[n] = y
    return np.cumsum(output - word / modulus)


def curve(errors, charges):
    """Sorted, single-valued charge curve of the pump steps, for interpolation."""
    errors, charges = _finite_pair(errors, charges, "errors and charges")
    order = np.argsort(errors)
    errors, charges = errors[order], charges[order]
    if len(errors) < 3 or np.any(np.diff(errors) <= 0):
        raise PumpError("the pump curve needs three or more distinct errors")
    return errors, charges


def _timing(timing):
    timing = np.asarray(timing, dtype=float)
    if timing.ndim != 1 or len(timing) < 16 or not np.all(np.isfinite(timing)):
        raise PumpError("the timing sequence must be finite and 16 or more long")
    return timing


def continued(errors, charges, timing):
    """Pump charge at each timing from a sorted curve, continued on its end slopes past its ends."""
    low = (charges[1] - charges[0]) / (errors[1] - errors[0])
    high = (charges[-1] - charges[-2]) / (errors[-1] - errors[-2])
    pump = np.interp(timing, errors, charges)
    pump = np.where(timing < errors[0], charges[0] + low * (timing - errors[0]), pump)
    return np.where(timing > errors[-1], charges[-1] + high * (timing - errors[-1]), pump)


def cancellation_residual(pump_errors, pump_charges, dac_codes, dac_charges, timing, codes_per_second,
                          memory=0.0):
    """Rms charge a cycle (C) left by cancellation, from the curves' departure from straight lines.

    timing is a sequence of phase errors (s) in lock. The pump charge comes
    from the measured curve, continued on its end slopes past the measured
    errors. The DAC is driven at the code that cancels the pump's straight-line
    charge (codes_per_second codes for each second of error, within -16 to +16),
    and its charge from the measured codes, interpolated, plus memory (C) for
    each code of the cycle before. The trim removes the straight-line part of
    the sum and the loop its mean, so what is returned is the rms of what
    remains after a least-squares line in timing is taken out.
    """
    errors, charges = curve(pump_errors, pump_charges)
    codes, dac = curve(dac_codes, dac_charges)
    timing = _timing(timing)
    pump = continued(errors, charges, timing)

    # DAC charge at the cancelling code
    code = np.clip(timing * codes_per_second, codes[0], codes[-1])
    total = pump + np.interp(code, codes, dac) + memory * np.concatenate([[0.0], code[:-1]])

    slope, offset = np.polyfit(timing, total, 1)
    remainder = total - (offset + slope * timing)
    return float(np.sqrt(np.mean(remainder ** 2)))


def curve_charges(pump_errors, pump_charges, dac_codes, dac_charges, timing, codes, memory=0.0):
    """Pump and DAC charge (C) of each cycle from the measured curves.

    The pump takes its curve at the cycle's timing (s), continued on its end
    slopes. Its steps ran at DAC code 0, so the curve holds the DAC's charge at
    code 0, and the DAC part is its measured codes, interpolated at the
    cycle's code, less the charge at code 0, plus memory (C) for each code of
    the cycle before. A code outside the measured ones fails, because the
    curve would have to be guessed there.
    """
    errors, charges = curve(pump_errors, pump_charges)
    measured, dac = curve(dac_codes, dac_charges)
    timing = _timing(timing)
    codes = np.asarray(codes, dtype=float)
    if codes.shape != timing.shape or not np.all(np.isfinite(codes)):
        raise PumpError("codes and timing must be finite and of equal length")
    if min(codes.min(), 0) < measured[0] or max(codes.max(), 0) > measured[-1]:
        raise PumpError(f"codes {codes.min():.0f} to {codes.max():.0f} and 0 are not all within the measured "
                        f"{measured[0]:.0f} to {measured[-1]:.0f}")
    previous = np.concatenate([[0.0], codes[:-1]])
    moved = np.interp(codes, measured, dac) - np.interp(0.0, measured, dac)
    return continued(errors, charges, timing), moved + memory * previous


def trim_gain(slope, code, unit, period):
    """Cancellation gain g that matches the DAC to the pump.

    The datapath asks for 8 (code + 1) / N.f x g units a VCO period of phase
    error, and the pump gives slope x period / N.f for it, so g = slope x
    period / (8 (code + 1) x unit).
    """
    if slope <= 0 or unit <= 0 or period <= 0:
        raise PumpError(f"slope {slope}, unit {unit} and period {period} must be positive")
    if code < 0 or code > 15:
        raise PumpError(f"pump code {code} is outside 0 to 15")
    return slope * period / (8 * (code + 1) * unit)
