# Standby entry at the largest phase error

## Failure

The logic bench's standby case at N.f = 15.99 must enter standby with a kept phase error of 1.5 VCO periods or more, the case that the relock row names. With the joined top it reported "no standby entry with the largest phase error in 40 attempts" (`signoff sim` of the logic bench). A probe run of the same case listed the 40 kept phases, which ranged from −1.48 to +1.36. Over the same run 174 of 8750 divider cycles had |Δφ| of 1.5 or more, about 2 %.

## Cause

The case entered standby 1 to 7 cycles after a fixed wait, with no regard to the phase, so each attempt hit a large |Δφ| with a chance of about 2 %. An earlier version of the top, whose relock took a different number of cycles, happened to land one attempt on 1.5509. The RTL takes a request at any cycle, and the standby sequencer's entry steps do not depend on the phase, so the fault was in the testbench.

## Fix

The case now aims its entry. At a divider edge it reads the modulator's registers and steps a copy of the modulator 256 edges ahead at the held word, as `rtl/mash111.sv` does. The datapath keeps Δφ of the edge after the last one, four edges behind the modulator, so the copy gives the kept phase of each of the next 256 edges. The case picks the largest |Δφ| among the edges that it can still reach, waits the right number of divider edges and requests standby. The number of edges from the request to the stop of the ring (6 in lock) comes from the attempt before, starting from 6. An attempt counts only if that number held, the kept phase equals the predicted one bit for bit and its size is 1.5 or more.

## Result

In `signoff sim signoff/pll.toml logic --corner tt` with the present RTL (Icarus around the loop twin), the first attempt kept −1.7199 VCO periods, the largest of its 256 edges, with 6 edges from the request to the stop as expected. After the wake the first three comparisons left 53.3, 46.4 and 13.7 fC (mean 37.8 fC against 45.2 fC for the ring's start-up delay), lock returned 63 cycles after the wake and the frequency was within 13.1 ppm from 1.5 µs to 2.5 µs. A scratch copy whose datapath keeps the phase one edge early fails this case (no entry at the largest |Δφ| in 40 attempts, and 570.9 fC left by the first three comparisons) and both remainder cases.
