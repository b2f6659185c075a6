# Closed-loop cycle checks

import numpy as np
import pytest

from fnpll.loopcheck import correction_signs, count_errors, cycle_counts, wrong_signs
from fnpll.measure import MeasureError

T_VCO = 1.25e-9


def divided(ratios, start=3e-9):
    osc = start + T_VCO * np.arange(sum(ratios) + 1)
    div = osc[np.concatenate([[0], np.cumsum(ratios)])]
    return osc, div


def test_counts_follow_ratios():
    print("counts of 16, 15 and 17 read back in order")
    osc, div = divided([16, 15, 17, 16])
    assert cycle_counts(osc, div, 0) == [16, 15, 17, 16]
    assert count_errors(cycle_counts(osc, div, 0), 16, 4) == 2


def test_counts_skip_cycles_before_release():
    print("cycles that start before the release are not counted")
    osc, div = divided([9, 16, 16])
    assert cycle_counts(osc, div, div[0] + 1e-9) == [16, 16]


def test_missing_cycle_counts_as_error():
    print("a divider that stops early is an error for each missing cycle")
    osc, div = divided([16, 16])
    assert count_errors(cycle_counts(osc, div, 0), 16, 5) == 3


def test_missing_oscillator_edge_is_error():
    print("a lost oscillator edge gives a short count")
    osc, div = divided([16, 16, 16])
    osc = np.delete(osc, 20)
    assert count_errors(cycle_counts(osc, div, 0), 16, 3) == 1


def charge_record(errors, gain):
    # One comparison every 20 ns, charge stepping by gain x error just after it
    ref = 20e-9 * np.arange(1, len(errors) + 1)
    div = ref + np.array(errors)
    time = np.linspace(0, ref[-1] + 20e-9, 20001)
    charge = np.zeros_like(time)
    for reference, error in zip(ref, errors):
        charge += gain * error * (time > reference + max(error, 0) + 0.5e-9)
    return ref, div, time, charge


@pytest.mark.parametrize("errors", [[0.5e-9, -0.3e-9], [-0.3e-9, 0.5e-9]])
def test_right_signs(errors):
    print(f"errors {errors} with charge of the same sign")
    ref, div, time, charge = charge_record(errors, 160e-6)
    results = correction_signs(ref, div, time, charge, 0, 50e-12)
    assert len(results) == 2
    assert wrong_signs(results) == 0
    assert results[0][2] == pytest.approx(160e-6 * errors[0], rel=1e-6)


def test_swapped_sign_is_caught():
    print("a pump that answers with the wrong sign fails every comparison")
    ref, div, time, charge = charge_record([0.5e-9, -0.3e-9, 0.2e-9], -160e-6)
    assert wrong_signs(correction_signs(ref, div, time, charge, 0, 50e-12)) == 3


def test_small_errors_left_out():
    print("comparisons under the threshold are not judged")
    ref, div, time, charge = charge_record([20e-12, 0.5e-9], 160e-6)
    results = correction_signs(ref, div, time, charge, 0, 50e-12)
    assert [round(error * 1e12) for _, error, _ in results] == [500]


def test_no_divider_edge_raises():
    print("a record without divider edges must raise")
    with pytest.raises(MeasureError):
        correction_signs([20e-9], [], np.linspace(0, 1e-7, 10), np.zeros(10), 0, 50e-12)
