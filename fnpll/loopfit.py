# The loop's pump current and delay from the block benches

"""Pump current at every code and out level, and the loop's delay, for the loop models.

The pulsed pump and DAC deck (`fnpll.pulsed`) runs the short plan at pump codes 9 and 15 with out at
0.9 V, and slope steps (`SLOPE_ERRORS`) at codes 11 and 13 there and at codes 9 and 15 with out at
0.5 and 1.3 V. `PumpTable` takes every code's current at 0.9 V from the full fits at 9 and 15 and
the slope steps between them, and its dependence on out from the slope steps at the other levels.
The loop's delay is the charge's delay behind the comparison (`charge_delay`, from the deck's
current) plus the divider's latency (`divider_latency`, from `benches/divider_latency.sp`).
"""

from dataclasses import dataclass

import numpy as np

from fnpll import measure, pulsed, pump

# Steps that give a code's slope: zero, and well clear of the bend near zero on both sides
SLOPE_ERRORS = (0, 300, -300, 1000, -1000)
# Steps from which the charge's delay is read
DELAY_ERRORS = (1000, -1000)
LEVELS = (0.5, 0.9, 1.3)
MIDDLE = 0.9
FULL_CODES = (9, 15)
LINE_CODES = (11, 13)
# The line through codes 9 and 15 is taken to hold if the codes between lie within this share of it
LINE_HOLDS = 0.01
DELAY_GRID = 4001


class FitError(measure.MeasureError):
    pass


# Plans

def peaking_runs():
    """(out level, steps) of the three transients: the short plan and the slope codes at 0.9 V, slopes elsewhere."""
    middle = pulsed.plan([pulsed.Segment(FULL_CODES[0], pulsed.SHORT_ERRORS, pulsed.SHORT_DAC),
                          pulsed.Segment(FULL_CODES[1], pulsed.SHORT_ERRORS)]
                         + [pulsed.Segment(code, SLOPE_ERRORS) for code in LINE_CODES])
    sides = pulsed.plan([pulsed.Segment(code, SLOPE_ERRORS) for code in FULL_CODES])
    return [(level, middle if level == MIDDLE else sides) for level in LEVELS]


# Slopes

def slope_of(steps, errors, charges, code):
    """Mean of the up and down slopes (A) of one code from its slope steps alone."""
    errors, charges, kinds, codes, planned = pulsed.step_arrays(steps, errors, charges)
    chosen = (kinds == "pump") & (codes == code) & np.isin(planned, SLOPE_ERRORS)
    late, early = chosen & (planned >= 0), chosen & (planned <= 0)
    up = pump.pump_side(errors[late], charges[late], +1)
    down = pump.pump_side(errors[early], charges[early], -1)
    return 0.5 * (up.slope + down.slope)


@dataclass(frozen=True)
class PumpTable:
    """Pump current (A) at every code and out level from the fits of the three transients.

    full holds the full fit's mean slope at codes 9 and 15 with out at 0.9 V, slopes the slope-step
    slope of each (level, code) measured.
    """

    full: dict
    slopes: dict

    def middle_codes(self):
        return sorted(code for level, code in self.slopes if level == MIDDLE)

    def line_departure(self):
        """Largest share by which a code between 9 and 15 departs from the line through them (slope steps)."""
        low, high = FULL_CODES
        worst = 0.0
        for code in LINE_CODES:
            line = np.interp(code + 1, [low + 1, high + 1], [self.slopes[(MIDDLE, low)], self.slopes[(MIDDLE, high)]])
            worst = max(worst, abs(self.slopes[(MIDDLE, code)] / line - 1))
        return worst

    def current(self, code, out):
        """Current at a pump code with out at a level: the full fits scaled through the slope steps.

        Between the measured codes the current follows straight lines through them; its share of the
        0.9 V current at other levels follows a parabola through 0.5, 0.9 and 1.3 V, that share taken
        on a line between codes 9 and 15.
        """
        low, high = FULL_CODES
        if not low <= code <= high:
            raise FitError(f"pump code {code} lies outside the fitted {low} to {high}")
        codes = self.middle_codes()
        scale = np.interp(code, [low, high], [self.full[low] / self.slopes[(MIDDLE, low)],
                                              self.full[high] / self.slopes[(MIDDLE, high)]])
        middle = scale * float(np.interp(code, codes, [self.slopes[(MIDDLE, c)] for c in codes]))
        shares = []
        for level in LEVELS:
            at_ends = [self.slopes[(level, c)] / self.slopes[(MIDDLE, c)] for c in FULL_CODES]
            shares.append(float(np.interp(code, FULL_CODES, at_ends)))
        share = float(np.polyval(np.polyfit(LEVELS, shares, 2), out))
        return middle * share


def pump_table(runs, measured, fits_full):
    """PumpTable from the runs of peaking_runs, their measured errors and charges, and the full CodeFits."""
    slopes = {}
    for level, steps in runs:
        errors, charges = measured[level]
        for code in dict.fromkeys(entry["code"] for entry in steps if entry["kind"] == "pump"):
            slopes[(level, int(code))] = slope_of(steps, errors, charges, int(code))
    full = {code: fits_full[code].slope for code in FULL_CODES}
    return PumpTable(full, slopes)


# Delay

def charge_delay(time, current, ref_edges, div_edges, steps):
    """Delay (s) of the charge's centre behind the middle of the error, over the DELAY_ERRORS steps.

    Each such cycle's current, less that of its code's zero-error cycle placed on its later edge
    (which takes out the reset's standing charge), has its centre at the ref_pfd edge plus half the
    error plus the delay. What the DAC's window leaves at code 0 follows the reference instead, so
    on a late divider's step it moves the centre by that charge times the error over the step's
    charge (about 6 ps a femtocoulomb at 1 ns and 160 uA).
    """
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    ref_edges = np.asarray(ref_edges, dtype=float)
    div_edges = np.asarray(div_edges, dtype=float)
    if len(ref_edges) < len(steps) or len(div_edges) == 0:
        raise FitError(f"{len(ref_edges)} ref_pfd edges for {len(steps)} steps")
    grid = np.linspace(-pulsed.BEFORE, pulsed.AFTER, DELAY_GRID)

    def waveform(cycle, shift=0.0):
        start, stop = ref_edges[cycle] - pulsed.BEFORE - shift, ref_edges[cycle] + pulsed.AFTER - shift
        if start < time[0] or stop > time[-1]:
            raise FitError(f"cycle {cycle} runs past the record")
        return np.interp(ref_edges[cycle] + grid - shift, time, current)

    delays = []
    for cycle, entry in enumerate(steps):
        if entry["kind"] != "pump" or entry["error"] not in DELAY_ERRORS:
            continue
        zero = next((k for k, other in enumerate(steps) if other["kind"] == "pump" and other["code"] == entry["code"]
                     and other["error"] == 0), None)
        if zero is None:
            raise FitError(f"pump code {entry['code']} has no zero-error step")
        error = float(div_edges[np.argmin(np.abs(div_edges - ref_edges[cycle]))] - ref_edges[cycle])
        difference = waveform(cycle) - waveform(zero, max(error, 0.0))
        charge = np.trapezoid(difference, grid)
        if abs(charge) == 0:
            raise FitError(f"cycle {cycle} moved no charge")
        centre = np.trapezoid(grid * difference, grid) / charge
        delays.append(centre - 0.5 * error)
    if not delays:
        raise FitError("the plan has no steps to read the delay from")
    return float(np.mean(delays)), delays


def record_delay(path, vdd, steps):
    """charge_delay of one transient's record of the pulsed deck."""
    data = measure.read_wrdata(path, ["v(ref_pfd)", "v(div)", "i(vhold)"])
    ref_edges = measure.rising_edges(data["time"], data["v(ref_pfd)"], 0.5 * vdd)
    div_edges = measure.rising_edges(data["time"], data["v(div)"], 0.5 * vdd)
    return charge_delay(data["time"], data["i(vhold)"], ref_edges, div_edges, steps)


def latency_from_edges(clock, out, least=3):
    """Median delay (s) from the last rising clock edge to each rising output edge, within one clock period."""
    clock = np.asarray(clock, dtype=float)
    out = np.asarray(out, dtype=float)
    latencies = [edge - clock[clock < edge][-1] for edge in out if np.any(clock < edge)]
    if len(latencies) < least or len(clock) < 2:
        raise FitError(f"{len(latencies)} divider output edges with a clock edge before them, need {least}")
    period = float(np.median(np.diff(clock)))
    latency = float(np.median(latencies))
    if not 0 < latency < period:
        raise FitError(f"divider latency {latency * 1e12:.0f} ps lies outside one clock period")
    return latency


def divider_latency(path, vdd, least=3):
    """latency_from_edges of the divider latency deck's record."""
    data = measure.read_wrdata(path, ["v(clkp)", "v(out)"])
    return latency_from_edges(measure.rising_edges(data["time"], data["v(clkp)"], 0.5 * vdd),
                              measure.rising_edges(data["time"], data["v(out)"], 0.5 * vdd), least)
