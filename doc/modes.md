# Operating modes

The synthesizer has four modes, and the logic top (`rtl/pll_logic.sv`) moves between them. Locked operation runs in the loop benches, where the datapath alone is co-simulated. The cold start, standby and wake run in the logic's own testbenches around a cycle loop model (see the note Logic top).

| Mode | What runs |
|---|---|
| Cold start | bias, band search with the filter preset to vmid, lock, trim of the cancellation gain in integer mode, band search again, then fractional mode with cancellation |
| Locked | modulator, cancellation and lock detection; cancellation can be turned off by a register bit |
| Standby | pump, DAC and ring stopped, divider held in reset, C1 isolated; the band, the modulator state, the phase error, the rotation pointer and the trim gain are kept |
| Wake | pump restarted, C1 reconnected, ring and divider released on one ref_pfd edge, no band search |

## Cold start

After reset the logic holds the loop in standby until you clear the standby request (MODE[1], see the Registers guide). The steps then follow without further writes.

| Step | Loop | Divider ratio | Ends |
|---|---|---|---|
| Bias | stopped, filter preset | N, held | 400 reference cycles after the release of reset |
| Start | pump on, ring and divider released, detector idle, filter preset | N | when the standby sequencer reports the ring running and the word has crossed to clk_div |
| Band search for N × 50 MHz | open, filter preset | N | 2650 to 3179 cycles |
| Lock in integer mode | closed | N | lock, or 2048 cycles without it |
| Settle | closed | N | 256 cycles |
| Trim | closed, cancellation forced on | N − 1 to N + 1 while the dither runs | about 4.6k cycles, at most 7.2k |
| Band search for N.f | open, filter preset | N | 2650 to 3179 cycles |
| Lock at N.f | closed, fractional mode | N.f | lock, or 2048 cycles without it |
| Locked | closed, fractional mode | N.f | STATUS[3] is set on entry |

The datapath is held in reset whenever the loop is open, so that the divider runs at N while the band search counts its edges. The integer part of the word reaches the datapath without its fraction until the trim has finished.

The lock detector starts afresh for the lock at N.f. A band override (MODE[2]) skips both searches, and the fraction then reaches the datapath after the trim as an ordinary word change with the loop closed, so the loop slews from N × 50 MHz to N.f before it locks again. The sequencer clears the lock detector for one cycle when the trim ends, so STATUS[0] drops until the loop has locked at N.f, and STATUS[3] is set only then. At an integer word with a band override nothing moves after the trim, so the lock is kept and STATUS[3] follows at once. A trim override (MODE[8]) skips the first search and the trim. With both, the loop closes in fractional mode straight after the start. If the loop does not lock in integer mode, the trim is skipped, STATUS[2] is set and the cold start goes on to the second search. A cold start with every step takes about 11k reference cycles (220 µs) in the testbench.

## Rules for the sequencer

- **Detector and DAC idle.** Whenever the loop is open (band search, standby, start-up), the phase detector's `clear` input is high and `wen` is low, so that the DAC window stays shut and no lone reference edge can leave the pump on. In standby and start-up the divider is held in reset. During band search the divider runs at N so that its edges can be counted, while the datapath is held in reset. After a wake the detector is released on the falling ref_pfd edge before the fourth divider edge, because the codes of the three edges before it were formed before standby. Every change of `clear`, `wen` and `preset` lands on the falling edge of ref_pfd, half a period after the comparison.
- **Band for the trim.** The integer-mode trim runs at N × 50 MHz, which the band chosen for N.f may not reach (N.f = 10.98 needs 549 MHz, the trim 500 MHz). The band is searched for N × 50 MHz before the trim and searched again for N.f before fractional mode.
- **Band rounding.** After the last bit of the binary search, the counts of the two bands on either side of the target are compared and the nearer band is kept, because a plain binary search can end one band short of a band that holds the target.
- **Standby requests.** A request is taken once the cold start has finished and waits until then. The wake does not search the band again, so a word outside the present band needs a new cold start (assert rst_n and start again).
- **Wake remainder.** The first ratio after release carries the whole part of the kept phase error. The fraction that remains (up to half a VCO period) is taken out of the phase error at wake and restored slowly enough that the frequency moves by well under 100 ppm. The remainder reaches the code of the fourth divider edge after the release, which is the first one compared. The relock run covers remainders near +0.5 and −0.5 as well as the largest |Δφ|.
- **Phase error.** The phase error that drives the DAC is formed each cycle from the modulator's first-stage sum and carries, not kept as a running sum, so a wrong value stored during a short divider cycle clears within three cycles.
- **Word changes.** A word written while the loop runs reaches the ratio in one piece, integer part and fraction together, and the phase error follows the ratios actually presented. An integer word stops the modulator's dither, so the ratio settles on N. Words outside 10.0 to 16.0 and pump tables with a zero entry are refused at the register block, which keeps the held value and the lock. The word crosses to clk_div by a request and acknowledge handshake.
- **Lock detection.** A fractional word and the trim's dither move the divider edge by up to two VCO periods, which can be more than half the window (2 ns periods at N = 10 against a 1.9 ns half window at the short end of the delay line). Only comparisons whose edge the datapath expects within 3/4 of a VCO period of ref_pfd are held to the window, and every comparison is held to one divider edge a reference cycle.
- **Lock reporting.** Once the loop has locked in integer mode, STATUS[0] stays set through the whole trim. After that it drops only while the second band search holds the loop open or, with a band override and a word with a fraction, from the end of the trim to the lock at N.f. STATUS[3] is set only with lock at N.f, so from then on STATUS[0] drops only on a real loss of lock or in standby.
- **Trim failure.** A trim that ends with g at either end of its range, or whose offset servo finds no toggle, sets STATUS[2] and leaves the loop closed and locked. At an integer word with a band override STATUS[0] does not drop at all.
