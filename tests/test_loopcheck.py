# Closed-loop cycle checks

import numpy as np
import pytest

from fnpll.loopcheck import (correction_signs, count_errors, cycle_counts, flagged_cycles, mim_capacitance,
                             scan_log, wrong_signs)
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


# Simulator log scan

CLEAN_LOG = """Warning: singular matrix:  check node xpll.vmid
Circuit: * closed loop on transistors
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
Initial Transient Solution
No. of Data Rows : 11571
"""


def test_clean_log_passes():
    print("a clean log has no error and no reversal")
    assert scan_log(CLEAN_LOG) == (0, [])


def test_error_at_line_start_is_caught():
    print("an error at the start of a line is listed with its line number")
    reversals, errors = scan_log(CLEAN_LOG + "Error: no such vector v(xpll.vbp)\n")
    assert reversals == 0
    assert [number for number, _ in errors] == [6]


def test_error_in_mid_line_is_caught():
    print("an error that the shim prints after other text is listed too")
    text = CLEAN_LOG.replace("Initial Transient Solution",
                             "Initial Transient SolutionIcarus Shim: error: cannot open pll_logic.vvp")
    reversals, errors = scan_log(text)
    assert reversals == 0
    assert [number for number, _ in errors] == [4]


def test_known_reversal_is_counted_not_failed():
    print("the shim's time reversal is counted, at a line start and in mid-line")
    text = (CLEAN_LOG
            + "Error: time reversal (1.234e-08->1.233e-08) in Icarus Shim VPI!\n"
            + "Reference value :  1.20e-08Error: time reversal (2e-08->1.9e-08) in Icarus Shim VPI!\n")
    assert scan_log(text) == (2, [])


def test_other_error_beside_reversal_is_caught():
    print("an error on the same line as a reversal is still listed")
    text = CLEAN_LOG + "Error: time reversal (1e-08->9e-09) in Icarus Shim VPI!doAnalyses: TRAN:  Timestep too small\n"
    reversals, errors = scan_log(text)
    assert reversals == 1
    assert len(errors) == 1


def test_empty_log_raises():
    print("an empty log must raise")
    with pytest.raises(MeasureError):
        scan_log("  \n")


# Filter capacitors from the netlist

FILTER = """* other block
.subckt other vss out
XC9 out vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100
.ends
.subckt filter vdd vss out vctrl
XC2 out vss sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2 $ 2.5 pF
XR1 out zero vss sky130_fd_pr__res_high_po_0p35 l=6.0
XC1_1 c1top vss sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
XC1_2 c1top vss sky130_fd_pr__cap_mim_m3_1
+ w=49.85 l=49.85 m=2 mult=2
XC3 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
.ends filter
"""


def test_filter_capacitors_by_node():
    print("C2, C1 and C3 are read from their nodes, with continuation lines and multipliers")
    assert mim_capacitance(FILTER, "filter", "out") == pytest.approx(2.478e-12, rel=1e-3)
    assert mim_capacitance(FILTER, "filter", "c1top") == pytest.approx(3 * 4.970e-12, rel=1e-3)
    assert mim_capacitance(FILTER, "filter", "vctrl") == pytest.approx(0.986e-12, rel=1e-3)


def test_missing_capacitor_or_subcircuit_raises():
    print("a node without a capacitor, a missing subcircuit or a cut netlist must raise")
    with pytest.raises(MeasureError):
        mim_capacitance(FILTER, "filter", "zero")
    with pytest.raises(MeasureError):
        mim_capacitance(FILTER, "loopfilter", "out")
    with pytest.raises(MeasureError):
        mim_capacitance(FILTER.split(".ends filter")[0], "filter", "out")


def test_capacitor_without_size_raises():
    print("a capacitor without a numeric size must raise")
    with pytest.raises(MeasureError):
        mim_capacitance(FILTER.replace("w=22.2 l=22.2", "w={wc}"), "filter", "vctrl")


def flag_record(high_cycles, cycles=10, vdd=1.8):
    # Flag set 2.7 ns after the rising reference edges of the given cycles, read at the falling ones
    time = np.linspace(0, cycles * 20e-9, 20 * cycles * 40 + 1)
    flag = np.zeros_like(time)
    for cycle in high_cycles:
        flag[(time >= cycle * 20e-9 + 2.7e-9) & (time < (cycle + 1) * 20e-9 + 2.7e-9)] = vdd
    falls = 10e-9 + 20e-9 * np.arange(cycles)
    return falls, time, flag


def test_flagged_cycles_count():
    print("cycles 3, 4 and 7 flagged of 10, then only those after 5 are judged")
    falls, time, flag = flag_record([3, 4, 7])
    assert flagged_cycles(falls, time, flag, 0, 0.9) == (10, 3)
    assert flagged_cycles(falls, time, flag, 5 * 20e-9, 0.9) == (5, 1)


@pytest.mark.parametrize("high", [[0, 1], [8, 9]])
def test_flagged_cycles_at_either_end(high):
    print(f"flag high in cycles {high}, at one end of the record")
    falls, time, flag = flag_record(high)
    assert flagged_cycles(falls, time, flag, 0, 0.9) == (10, 2)


def test_flagged_cycles_refuse_bad_records():
    print("no edge after the start, a cut column or a single point must raise")
    falls, time, flag = flag_record([2])
    with pytest.raises(MeasureError):
        flagged_cycles(falls, time, flag, time[-1], 0.9)
    with pytest.raises(MeasureError):
        flagged_cycles(falls, time, flag[:-5], 0, 0.9)
    with pytest.raises(MeasureError):
        flagged_cycles(falls, time[:1], flag[:1], 0, 0.9)
