# Closed-loop cycle checks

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
