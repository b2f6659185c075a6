# Standby sequencer

`rtl/standby.sv` takes the loop into standby and out of it again in the order that the Operating modes guide sets. A state machine on the rising edge of clk_ref decides each step, and the outputs that it drives change on the falling edge of clk_ref, 7.5 ns after the comparison, when the window has closed and no divider edge is near in lock. Two steps of the wake are clocked by ref_pfd instead: the release of the ring and divider on its rising edge, and the release of the detector and the DAC window on a falling edge. In the logic top, ref_pfd is also the clk_ref of the whole logic.

In standby the pump and the ring are stopped, the divider is held in reset, C1 is isolated and the detector and DAC window are held idle. The band, the modulator state, the phase error, the rotation pointer and the trim gain are kept because clk_div stops and nothing resets them.

## Entry

A standby request passes two synchronising flip-flops. The sequence then takes one reference cycle a step.

| Step | Falling clk_ref edge | Outputs |
|---|---|---|
| 1 | 2 to 3 cycles after the request | clear and window_off high |
| 2 | one cycle later | iso high, isob low |
| 3 | one cycle later | vco_en, rstb and pump_en low |

C1 is isolated before the pump stops, so that the pump's switch-off reaches only C2. One or two divider edges still come between steps 1 and 3. They are not compared, and the phase error that the datapath keeps is that of the last one.

## Wake

| Step | When | Outputs |
|---|---|---|
| 1 | falling clk_ref edge, 2 to 3 cycles after the request drops | pump_en high, ratio_offset valid, dphi_offset loaded |
| 2 | PUMP_CYCLES later (falling clk_ref edge) | iso low, isob high |
| 3 | CONNECT_CYCLES later (falling clk_ref edge) | release armed |
| 4 | next rising ref_pfd edge | vco_en and rstb high together |
| 5 | fourth falling ref_pfd edge after step 4, 70 ns later (SKIP_CYCLES = 3) | clear and window_off low, then running high on clk_ref |
| 6 | falling clk_ref edge after the first divider edge | ratio_offset_valid low, dphi_offset starts back to zero |

The pump restarts with C1 still isolated, so its start-up transient meets only C2, and the reconnection then pulls out back to the voltage held on C1 (R1 × C2 is about 17.5 ns). The detector is released when ref_pfd falls, while both of its inputs are low. The first three divider edges after the release carry DAC codes that the datapath formed before standby, without the remainder (see the note Wake remainder missing from the first three codes), so the release waits for the falling edge before the fourth divider edge, and the first comparison is the fourth divider edge against its ref_pfd edge. For those three cycles the loop is open and the ring holds the frequency that C1 holds. The defaults of 8 and 4 cycles (160 and 80 ns) are placeholders until a transistor run of the pump restart and of the isolation switch gives the real settling times, and they add directly to the relock time.

After reset the sequencer is in standby with C1 connected, and it wakes as soon as the request is low. A cold start is therefore a wake with nothing kept. A request that changes during a sequence is acted on when the sequence has finished.

## First ratio and remainder

The datapath keeps the phase error dphi (Q3.20, VCO periods) through standby, but the ring restarts from the ref_pfd edge, so the divider has lost that phase. The ratio that the divider takes first after the release waits in the datapath's pipeline (`first_ratio`), and it is still while clk_div is stopped. The sequencer adds round(dphi), rounded half up, to it, clamps the sum to 7 to 19, and keeps as the remainder whatever the first ratio does not take, dphi less the part added.

- `ratio_offset` (the part added, −2 to +2) must be added to the first ratio that the divider takes after the release. It is valid from wake step 1 to the falling clk_ref edge after the first divider edge, so it covers the first divider cycle and is gone before the second one starts. The datapath adds it only until that first divider edge. The first ratio then lies within 7 to 19, as every other ratio does.
- `dphi_offset` (the remainder, Q3.20) must be subtracted from dphi before the DAC code is formed, so that the code cancels the phase that the divider really has. Without the clamp it lies in [−0.5, 0.5). The clamp acts only when the waiting ratio is 7 or 8 and round(dphi) is negative enough, or 18 or 19 and round(dphi) is positive enough, and then the remainder can reach 2.5 periods. After the first comparison it moves towards zero by RESTORE_STEP (128, that is 2^−13 of a VCO period) on every falling clk_ref edge. This moves the lock point by 12.2 ppm of the reference period at N.f = 10 and 7.6 ppm at N.f = 16, and a remainder of 0.5 is gone after 4096 cycles (82 µs), one of 2.5 after 20480 cycles (410 µs). While a remainder of more than half a period is restored, the code cancels that much more phase than usual, which a 3.75 ns window at N = 10 can clip.

`dphi_offset` changes only on the falling edge of clk_ref, which in lock is at least 3.5 ns away from any clk_div edge, in the same way as the DAC enables. A remainder still being restored when standby is entered again is replaced at the next wake (see the note Standby remainder across wakes). The datapath (`rtl/datapath.sv`) adds ratio_offset to the first ratio and subtracts dphi_offset from the phase error before the code is formed.

## Ports

| Signal | Direction | Width | Meaning |
|---|---|---|---|
| clk | in | 1 | clk_ref |
| rst_n | in | 1 | asynchronous reset, active low |
| ref_pfd | in | 1 | delayed reference from the delay line |
| request | in | 1 | standby request (MODE[1]), synchronised inside |
| dphi | in | 23 | kept phase error, signed Q3.20, static while clk_div is stopped |
| first_ratio | in | 5 | ratio waiting in the datapath for the first divider edge, static while clk_div is stopped |
| pump_en | out | 1 | pump enabled |
| vco_en, rstb | out | 1 | ring running, divider out of reset (always equal) |
| clear | out | 1 | detector held idle |
| window_off | out | 1 | DAC window gated off (always equal to clear) |
| iso, isob | out | 1 | C1 isolated when iso is high (always complementary) |
| running | out | 1 | loop running with the detector released, for the lock detector's enable |
| ratio_offset | out | 4 | signed, round(dphi) as far as the clamp to 7 to 19 allows, added to the first ratio after release |
| ratio_offset_valid | out | 1 | ratio_offset applies |
| dphi_offset | out | 23 | signed Q3.20 remainder, subtracted from dphi |

| Parameter | Default | Meaning |
|---|---|---|
| PUMP_CYCLES | 8 | pump settling before C1 is reconnected |
| CONNECT_CYCLES | 4 | settling of out on C1 before the release |
| RESTORE_STEP | 128 | remainder restored per reference cycle, in 2^−20 VCO periods |
| SKIP_CYCLES | 3 | divider edges after the release that are not compared |

The same rules hold at every instant: the divider is never held in reset without clear and window_off high, vco_en equals rstb, isob is the complement of iso, and neither a stopped pump nor an isolated C1 is seen with clear low. In the logic top, `window_off` reaches the DAC array's window gate as its complement `wen` (see the note DAC window gate).

## Testbench

`tb/standby_tb.sv` runs the sequencer with clk_ref, ref_pfd delayed by 2.5, 1.875 and 3.125 ns (the delay line's ±25 %) and a divider model that gives an edge 0.5 ns after each ref_pfd edge while it is out of reset, starting one cycle after the release. The clocks run from power-up, and reset is asserted with every input driven.

For each delay, twelve standby cycles are run with the request raised and dropped at phases of 0.5 to 19.7 ns within the reference cycle and kept phase errors of 0, ±0.3, ±0.5, 0.499999, −0.500001, ±1.5, 1.9, −1.99 and 2.0, and with a waiting first ratio of 7, 8, 12, 18 or 19. Three more cycles enter standby again while a remainder is being restored, and two check a request dropped during entry and one raised during wake. The testbench checks the following:

- Every entry step at its falling clk_ref edge, in the order and spacing of the table.
- Every wake step: the pump first, C1 reconnected PUMP_CYCLES later, the release at least CONNECT_CYCLES after that on a rising ref_pfd edge with vco_en and rstb together, and the detector released on the falling ref_pfd edge SKIP_CYCLES + 0.5 reference cycles after the release, with exactly SKIP_CYCLES divider edges before it.
- ratio_offset equal to round(dphi), clamped so that the first ratio stays within 7 to 19, at the release and at the first divider edge, and invalid before the second divider edge. The clamp acts in 17 of the 39 wakes, at both ends.
- dphi_offset equal to dphi less ratio_offset bit for bit at the release, then moving towards zero by at most RESTORE_STEP a cycle without crossing it, and reaching zero within |remainder| / RESTORE_STEP + 1 cycles (runs at 2.5 ns).
- The rules above at every change of any output and 0.3 ns after every clock edge, no divider edge while the divider is held in reset, and no unknown output bit from the assertion of reset to the end.

## Result

In the Icarus run of `tests/test_control.py` with the present RTL, all 699 checks pass over 39 standby cycles, with no rule broken, no unknown output and no divider edge in reset, and the testbench takes about 20 s. The testbench fails a copy that releases the ring on clk_ref instead of ref_pfd (156 failed checks), a copy that releases the detector on the rising ref_pfd edge (39 failed checks) and a copy that releases it after one skipped edge instead of three (78 failed checks).

Synthesis with `yosys -p "read_slang rtl/standby.sv; synth -top standby"` gives 368 generic cells with the clamp (303 before it).
