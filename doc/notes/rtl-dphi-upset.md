# Phase error after a late path

## Problem

The logic is timed with clk_div at 13.5 ns. When the loop is locked at N.f = 10.95 (547.5 MHz) and the word changes to 10.05, the ring stays near 547 MHz for a while, and a ratio of 7 (y = −3) gives a clk_div period of 7 x 1.83 ns = 12.8 ns. A slow path can then store a wrong phase error.

## Cause

The first version kept dphi as a running sum, `dphi <= dphi + y − f`, so a wrong value stored once never decays. The divider does not see the error, so dphi and the divider's phase stay apart for good. One VCO period of error moves the range of dphi from (−2, 2) to (−1, 3). At g = 0.69 and N.f = 10.05 the product then needs up to +16.5 and saturates at +14, so cancellation stays degraded after the loop has settled.

## Fix

dphi is now formed afresh each cycle from the modulator's state, first as minus the second difference of the third accumulator's residue and now from the first stage's delayed sum and the later stages' carries (see the notes Logic datapath and Divider ratio out of range after a word change). Both forms equal the running sum exactly in normal operation, so the ratio, the code and the enables are unchanged, but neither holds state of its own. A wrong value in `dphi` is replaced at the next edge, and one in `u_mash.sum1_delay1` or `sum1_delay2` is gone after two edges.

## Verification

The testbench forces a wrong value into one register for one clk_div cycle at N.f = 10.05 and g = 177 and compares the design with a running-sum model of dphi that is kept in the testbench only.

| Design | Register forced after edge k | Cycles with a wrong clipped code | Code against 8 c g times the divider's phase (±2.02) | Mean code error |
|---|---|---|---|---|
| Running sum | `dphi`, plus 1 VCO period | every cycle from k+1 | fails, code up to +16 | 2.75 |
| Residue | `dphi`, plus 1 VCO period | k+1 | passes | −0.0012 |
| Residue | `residue_delay1`, top bit inverted | k+2, k+3 | passes | −0.0012 |
| First stage and carries | `dphi`, plus 1 VCO period | k+1 | passes | −0.0011 |
| First stage and carries | `sum1_delay1`, top bit inverted | k+3 | passes | −0.0011 |

The first three rows come from runs of 20,000 cycles with the upset at cycle 10,000, and the last two from the present testbench, 5,000 cycles with the upset at cycle 2,500 (Icarus, `tests/test_rtl.py`). The mean code error is taken over the whole run. The running-sum design was run from a copy of the first version outside the repository with the same testbench. It also misses the 64-cycle sum of the code error (354 against a limit of 3).

Note that the DAC code itself does not return to the model's code bit for bit. The auxiliary modulator's error state takes up the fraction of the wrong product and keeps a different, bounded state from then on. The difference in code is then the second difference of that state, so it carries no charge, and the testbench checks that its running sum stays within ±4 codes (the bound for errors within ±1/2). It stays within ±2 in every run of the residue and first-stage designs. In the running-sum design that sum grows by 5.5 codes each cycle.
