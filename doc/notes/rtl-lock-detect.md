# Lock detector

`rtl/lock_detect.sv` judges every reference cycle from two samples of the phase detector and one count of divider edges. A flip-flop clocked by the rising edge of the delay line's window samples up and dn, and another clocked by its falling edge samples them again. The window spans 0 to 5 ns and is centred on ref_pfd, so dn high without up when the window opens means that the divider edge came more than 2.5 ns early, and up high without dn when it closes means that it is more than 2.5 ns late. When up and dn are high together the detector is in its own reset pulse, so the pair counts as neither. A Gray-coded counter on clk_div is read on the falling edge of clk_ref, and exactly one divider edge is expected between two readings.

Not every comparison is held to the window. In fractional mode the modulator moves the locked divider edge by up to two VCO periods, which can be more than half the window, so the datapath flags each comparison whose edge it expects within 3/4 of a VCO period of ref_pfd, and the flag reaches the detector as `judge` (see the note Lock detection in fractional mode). A cycle is clean when exactly one divider edge was counted and, if the cycle is judged, its edge lies within the window. Lock is asserted with the 64th clean cycle in a row. In lock, a cycle with no divider edge or with two of them is a cycle slip and drops lock at once, with `slip` and `loss` high for one cycle, whether the cycle is judged or not. Four judged cycles in a row with the edge outside the window drop lock with `loss` alone, which is how a frequency error shows, because the edge drifts out of the window and stays out. An unjudged cycle ends such a run. Jitter that leaves the window in single cycles does not drop lock, but it does restart the count of clean cycles before lock.

The window samples, the judge flag and the edge count are retimed on the falling edge of clk_ref. The flag changes on that same edge, as the unit enables do, and the value taken there belongs to the window that has just closed. clk_ref is ref_pfd, so the window opens about 2.5 ns before the rising clk_ref edge and closes about 2.5 ns after it (a width of 4.41 to 5.59 ns over the corners and crossings in the refdelay bench, 5.79 ns with the oxide corner applied by hand), and in lock the divider edge lies within the window, so at the falling edge 10 ns later every sample has settled and no divider edge is near the counter's reading. The window of cycle k is judged at the rising clk_ref edge k + 2.

The width of the window is that of the delay line, so the lock criterion moves with it: ±1.9 to ±3.1 ns over the delay line's ±25 %.

## Ports

| Signal | Direction | Width | Meaning |
|---|---|---|---|
| clk | in | 1 | clk_ref |
| rst_n | in | 1 | asynchronous reset, active low |
| enable | in | 1 | loop running with the detector released; low clears lock and the counts |
| win | in | 1 | DAC window from the delay line |
| up, dn | in | 1 | phase detector outputs |
| judge | in | 1 | hold this cycle's edge to the window (the datapath's flag, changing on the falling clk_ref edge) |
| clk_div | in | 1 | divider output |
| lock | out | 1 | locked |
| loss | out | 1 | high for one cycle when lock is dropped |
| slip | out | 1 | high for one cycle when lock is dropped by a cycle slip |

| Parameter | Default | Meaning |
|---|---|---|
| LOCK_CYCLES | 64 | clean cycles in a row for lock |
| LOSS_CYCLES | 4 | cycles in a row outside the window that drop lock |

After `enable` rises, the first two cycles are not judged, so that the first window counted is one that came after the rise. Lock then rises 65 cycles after `enable`. In the logic top, `enable` is the standby sequencer's `running` output while the loop is closed, so that the detector's clear input and the lock count are released together, and it drops for one cycle when the sequencer restarts lock detection for N.f.

## Testbench

`tb/lock_detect_tb.sv` runs the module with a behavioural tri-state detector (reset delay 250 ps), a window from 0 to 5 ns after the reference and ref_pfd at 2.5 ns, and clocks the module from ref_pfd as the analog top does. The divider edge of each cycle is placed at ref_pfd plus a phase that can drift and jitter, or the divider runs free at its own period.

| Run | Divider | Expected | Result |
|---|---|---|---|
| Locked | 0.4 ns late, ±0.3 ns jitter, 400 cycles | lock 65 cycles after enable, never lost | lock after 65, no loss |
| One edge missing | in lock | loss and slip within 3 cycles, lock again 64 clean cycles later | lost after 2 cycles, relock after 66 |
| One extra edge | in lock | loss and slip within 3 cycles, lock again | lost after 3 cycles, relock |
| 200 ppm fast | drifts 4 ps a cycle from −0.002 ns | loss without slip when the edge has been early for 4 cycles | left the window in cycle 621, lost in cycle 626 as expected |
| 100 ppm slow | drifts 2 ps a cycle from 0.001 ns | the same for a late edge | left the window in cycle 1246, lost in cycle 1251 as expected |
| 0.5 % fast, free running | 2000 cycles | no lock | no lock |
| Jitter inside the window | uniform within ±2.35 ns, 2000 cycles | lock after 65 cycles, never lost | lock after 65, no loss |
| Edges just outside | ±1 ns jitter, one edge in 40 at −2.65 ns, then at +2.65 ns, 1000 cycles each | no lock | no lock |
| Unjudged edges | every third edge at +3.5 ns, then at −3.5 ns, with judge low in its cycle, 1000 cycles each | lock after 65 cycles, never lost | lock after 65, no loss, no slip |
| The same edges judged | as above with judge high | no lock | no lock |
| Enable low | in lock | lock drops in one cycle | drops |

The drifting runs start 1 to 2 ps away from a window edge, so no edge lands on the instant of a sample. No output is unknown after reset. The results come from the Icarus run of `tests/test_control.py` with the present RTL, in which all 26 checks pass in under 1 s. The testbench fails a copy that ignores the window samples (8 failed checks), a copy that ignores the edge count (5 failed checks) and a copy that holds every edge to the window whatever the flag (2 failed checks).

Synthesis with `yosys -p "read_slang rtl/lock_detect.sv; synth -top lock_detect"` gives 130 generic cells.

## Failure met

The first version judged its first cycle one clock after `enable` rose, and that cycle's samples came from the window before the rise. Lock then rose after 64 judged cycles, one of which was older than `enable`. The detector now skips two cycles, so the 64 clean windows all come after the rise.
