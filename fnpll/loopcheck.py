# Closed-loop cycle checks

import re

import numpy as np

from fnpll.measure import MeasureError


def cycle_counts(osc_edges, div_edges, t_from):
    """Oscillator rising edges in each divider cycle that starts after t_from."""
    osc_edges = np.asarray(osc_edges, dtype=float)
    div_edges = np.asarray(div_edges, dtype=float)
    starts = div_edges[div_edges > t_from]
    return [int(np.count_nonzero((osc_edges >= start) & (osc_edges < stop)))
            for start, stop in zip(starts[:-1], starts[1:])]


def count_errors(counts, ratio, cycles_expected):
    """Cycles whose count is not the ratio, plus every expected cycle that never came."""
    wrong = sum(1 for count in counts if count != ratio)
    return wrong + max(0, cycles_expected - len(counts))


def correction_signs(ref_edges, div_edges, time, charge, t_from, threshold, span=8e-9, lead=1e-9):
    """Phase error and filter charge moved at each comparison after t_from.

    The error is the divider edge less the nearest reference edge, so a late
    divider is positive and must add charge. Comparisons under the threshold,
    or too close to the end of the record, are left out.
    """
    ref_edges = np.asarray(ref_edges, dtype=float)
    div_edges = np.asarray(div_edges, dtype=float)
    time = np.asarray(time, dtype=float)
    charge = np.asarray(charge, dtype=float)
    if len(div_edges) == 0:
        raise MeasureError("no divider edge")
    results = []
    for reference in ref_edges[ref_edges > t_from]:
        nearest = div_edges[np.argmin(np.abs(div_edges - reference))]
        error = nearest - reference
        first = min(reference, nearest) - lead
        if abs(error) < threshold or first + span > time[-1]:
            continue
        moved = np.interp(first + span, time, charge) - np.interp(first, time, charge)
        results.append((float(reference), float(error), float(moved)))
    return results


def wrong_signs(results):
    """Comparisons whose charge has the other sign than their phase error."""
    return sum(1 for _, error, moved in results if np.sign(moved) != np.sign(error))


def flagged_cycles(ref_falls, time, flag, t_from, threshold):
    """Reference cycles after t_from and those among them with flag high, read at each falling reference edge.

    The flag is read half a cycle from the rising edges on which the logic moves it.
    """
    ref_falls = np.asarray(ref_falls, dtype=float)
    time = np.asarray(time, dtype=float)
    flag = np.asarray(flag, dtype=float)
    if time.ndim != 1 or time.shape != flag.shape or len(time) < 2:
        raise MeasureError("the flag's record is not two equal columns of two or more points")
    reads = ref_falls[(ref_falls > t_from) & (ref_falls <= time[-1])]
    if len(reads) == 0:
        raise MeasureError("no falling reference edge after the start")
    levels = np.interp(reads, time, flag)
    return len(reads), int(np.count_nonzero(levels > threshold))


# The Icarus shim prints this when ngspice rejects a step after the logic has moved on. It can
# start in the middle of another line, like the shim's other messages.
SHIM_REVERSAL = re.compile(r"Error: time reversal \([^)]*\) in Icarus Shim VPI!?", re.IGNORECASE)
SIMULATOR_ERROR = re.compile(r"error|fatal|abort|simulation interrupted|timestep too small", re.IGNORECASE)


def scan_log(text):
    """Count the shim's time reversals and list every other error line of an ngspice log.

    Errors are matched anywhere in a line, because the shim writes without a newline of its own.
    """
    if not text.strip():
        raise MeasureError("empty simulator log")
    reversals = 0
    errors = []
    for number, line in enumerate(text.splitlines(), start=1):
        found = len(SHIM_REVERSAL.findall(line))
        reversals += found
        rest = SHIM_REVERSAL.sub("", line) if found else line
        if SIMULATOR_ERROR.search(rest):
            errors.append((number, line.strip()))
    return reversals, errors


# A transient paused by a stop condition reports each pause like an error.
PAUSE = re.compile(r"condition met: stop\s+when")
PAUSE_REPORT = re.compile(r"^\s*doAnalyses:")
PAUSE_END = re.compile(r"simulation interrupted")


def scan_paused_log(text, pauses):
    """Count the shim's time reversals in the log of a transient paused by stop conditions.

    Each pause prints its condition, a doAnalyses line and 'simulation
    interrupted'. Those lines are expected exactly pauses times. Any other
    error line fails, as does another number of pauses.
    """
    if not text.strip():
        raise MeasureError("empty simulator log")
    reversals = 0
    found = 0
    pausing = False
    errors = []
    for number, line in enumerate(text.splitlines(), start=1):
        reversals += len(SHIM_REVERSAL.findall(line))
        rest = SHIM_REVERSAL.sub("", line)

        # Take out the pause's own report
        # After an operating point found by gmin stepping, the report of the first pause repeats
        # the error of the search's first attempt in place of 'pause requested'.
        if PAUSE.search(rest):
            found += 1
            pausing = True
            continue
        if pausing and PAUSE_REPORT.search(rest):
            continue
        if pausing and PAUSE_END.search(rest):
            pausing = False
            continue
        if SIMULATOR_ERROR.search(rest):
            errors.append(f"{number}: {line.strip()}")
    if errors:
        raise MeasureError("simulator errors:\n" + "\n".join(errors[:20]))
    if found != pauses or pausing:
        raise MeasureError(f"{found} pauses in the log, expected {pauses}, each closed by 'simulation interrupted'")
    return reversals


MIM_MODELS = ("sky130_fd_pr__cap_mim_m3_1", "sky130_fd_pr__cap_mim_m3_2")
MIM_FARAD_PER_UM2 = 2e-15


def _instance_lines(text, subckt):
    """Lines of one subcircuit of a netlist with continuation lines joined."""
    lines = []
    inside = False
    for raw in text.splitlines():
        line = raw.split("$")[0].strip()
        lowered = line.lower()
        if lowered.startswith(".subckt") and len(line.split()) > 1 and line.split()[1].lower() == subckt:
            inside = True
            continue
        if inside and lowered.startswith(".ends"):
            return lines
        if not inside or not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    raise MeasureError(f"no complete subcircuit {subckt} in the netlist")


def mim_capacitance(text, subckt, node):
    """Nominal MIM capacitance from a node of a subcircuit to vss, from the drawn w and l.

    Uses the kit's area capacitance of 2 fF/um2 and the instance multiplier m. The kit's own
    mult parameter only scales the mismatch, so it is not counted.
    """
    total = 0.0
    for line in _instance_lines(text, subckt):
        fields = line.split()
        models = [field for field in fields if field.lower() in MIM_MODELS]
        if not fields[0].lower().startswith("x") or not models:
            continue
        terminals = [field.lower() for field in fields[1:3]]
        if node.lower() not in terminals or "vss" not in terminals:
            continue
        values = dict(field.lower().split("=", 1) for field in fields if "=" in field)
        try:
            width = float(values["w"])
            length = float(values["l"])
            count = float(values.get("m", 1))
        except (KeyError, ValueError):
            raise MeasureError(f"MIM capacitor without a numeric w and l: {line!r}") from None
        total += MIM_FARAD_PER_UM2 * width * length * count
    if total == 0.0:
        raise MeasureError(f"no MIM capacitor from {node} to vss in {subckt}")
    return total
