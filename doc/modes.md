# Operating modes

The synthesizer has four modes, and the logic top (`rtl/pll_logic.sv`) moves between them. Locked operation runs in the loop benches, where the datapath alone is co-simulated. The cold start, word changes, standby and wake run in the logic's own testbenches around a cycle loop model and in the logic bench around the loop's twin (see the notes Logic top and Logic bench).

| Mode | What runs |
|---|---|
| Cold start | bias, band search for N.f with the filter preset to vmid, lock at N.f, then the trim of the cancellation gain at N × 50 MHz in its own band and the lock at N.f again |
| Locked | modulator, cancellation and lock detection; cancellation can be turned off by a register bit; a new word moves the loop, and one outside the band's range searches the band again |
| Standby | pump, DAC and ring stopped, divider held in reset, C1 isolated; the band, the modulator state, the phase error, the rotation pointer and the trim gain are kept |
| Wake | pump restarted, C1 reconnected, ring and divider released on one ref_pfd edge, no band search |

## Cold start

After reset the logic holds the loop in standby until you clear the standby request (MODE[1], see the Registers guide). The steps then follow without further writes. The loop locks at N.f first, with the cancellation at the g in MODE[23:16], and the trim follows.

| Step | Loop | Divider ratio | Ends |
|---|---|---|---|
| Bias | stopped, filter preset | N, held | 400 reference cycles after the release of reset |
| Start | pump on, ring and divider released, detector idle, filter preset | N | when the standby sequencer reports the ring running and the word has crossed to clk_div, about 26 cycles |
| Band search for N.f | open, filter preset, divider held between trials | half of N, at least 7 | 177 cycles (216 when band 0 is measured too) |
| Lock at N.f | closed, fractional mode, g from MODE[23:16] | N.f | lock, or 2048 cycles without it; STATUS[0] is set at lock |
| Hold | closed, fractional mode | N.f | 64 cycles after lock, STATUS[0] set |
| Band search for N × 50 MHz | open, filter preset | half of N, at least 7 | 369 cycles, the first trial waiting 192 for the preset |
| Lock in integer mode | closed | N | lock, or 2048 cycles without it |
| Settle | closed | N | 256 cycles |
| Trim | closed, cancellation forced on | N − 1 to N + 1 while the dither runs | about 4.6k cycles, at most 7.2k |
| Restore | open, filter preset, band for N.f, divider held | N | 64 cycles |
| Lock at N.f | closed, fractional mode, trimmed g | N.f | lock, or 2048 cycles without it |
| Locked | closed, fractional mode | N.f | STATUS[3] is set on entry |

In the logic bench's cold starts at 10.98 and 13.999 (`signoff sim signoff/pll.toml logic --corner tt`, Icarus around the loop's twin, a model whose pump and DAC come from a pulsed run of the schematic) the steps end this many reference cycles after the end of the bias wait:

| N.f | Search for N.f done | First lock at N.f | Trim done | STATUS[3] |
|---|---|---|---|---|
| 10.98 | 200 (4.0 µs) | 312 (6.2 µs) | 5831 | 6008 (120 µs) |
| 13.999 | 201 (4.0 µs) | 286 (5.7 µs) | 5623 | 5772 (115 µs) |

The datapath is held in reset whenever the loop is open, and it presents N to the divider when the loop closes. The integer part of the word reaches the datapath without its fraction from the search for N × 50 MHz until the trim has finished. After the trim the band kept by the first search is put back without a search, unless you wrote a new word during the trim, which is then searched for.

STATUS[0] is set at the first lock at N.f, about 6 µs after the bias wait, and the loop holds N.f for 64 more cycles (1.3 µs) so that it settles well inside the lock window before the trim. You can use the clock from then on if you do not need the trim. STATUS[0] reads 0 from the start of the trim's band search until the loop has locked at N.f again, because the trim moves the loop to N × 50 MHz. STATUS[3] is set with that second lock, and from then on STATUS[0] reads lock at the word in WORD.

A trim override (MODE[8]) skips everything after the first lock at N.f, so the cold start ends about 6 µs after the bias wait with STATUS[3] set. A band override (MODE[2]) skips the searches. The loop then closes at N.f in the given band, and for the trim it opens again with the filter preset for 64 cycles and closes in integer mode, so that the datapath starts the trim from reset. At an integer word it stays closed instead. After the trim the fraction reaches the datapath as an ordinary word change with the loop closed, so the loop slews from N × 50 MHz to N.f, and the sequencer clears the lock detector for one cycle when the word has a fraction. If the loop does not lock in integer mode, the trim is skipped, STATUS[2] is set and the cold start goes on to the restore.

## Word changes while locked

A word that you write while the loop runs at N.f goes one of two ways.

- **Within the band's range.** The word reaches the datapath at once and moves the loop as an ordinary word change, integer part and fraction together. The lock detector keeps running, so STATUS[0] drops only if the move takes the divider edge out of the lock window.
- **Outside the band's range.** The sequencer searches the band again from the running state, with the trim's g kept. The loop opens, the filter is preset, the first trial waits 192 cycles for vctrl to reach vmid, and the loop closes in the new band and locks. STATUS[0] drops at the start of the search and comes back with the lock, STATUS[3] stays set, and STATUS[6] is set until you write 1 to it.

The band's range comes from the count that the search measured for the band in use at vmid. A word lies within it when that count is within 7.8 % (BAND_RANGE/256) of the word's, which with the ring's gain of about 0.22 × f per volt keeps vctrl inside 0.5 to 1.3 V with about 1 % left for the count's own error. In the logic bench's steps from 10.02 to 15.99 and back in steps of 0.25 (twin, design values), every step within the band locked and settled within 100 ppm in at most 120 cycles (2.4 µs), and every step that searched within 500 cycles (10 µs). On the system model (the whole logic in ngspice with the blocks fitted from the schematic at tt, `make word-change`), a write of 15.99 over 12.5 while locked started a search 50 ns later that ended 7.4 µs after the write, and the oscillator was within 100 ppm of 799.5 MHz 8.89 µs after the write.

The sequencer takes a word only while the ring runs and no standby is asked for, so a word written in standby is acted on after the wake. A word accepted by the register block during a search starts the search again with the new word. With a band override every word moves the loop as an ordinary word change.

## Rules for the sequencer

- **Detector and DAC idle.** Whenever the loop is open (band search, restore, standby, start-up), the phase detector's `clear` input is high and `wen` is low, so that the DAC window stays shut and no lone reference edge can leave the pump on. In standby and start-up the divider is held in reset. During a band search the divider is held while the band or its ratio changes, and it runs between those points so that its edges can be counted. When the loop closes after a search or a restore, the detector is released on a falling edge of ref_pfd and the divider on the next rising edge, so the first comparison sees the divider's first edge. After a wake the detector is released on the falling ref_pfd edge before the fourth divider edge, because the codes of the three edges before it were formed before standby. Every other change of `clear`, `wen` and `preset` lands on the falling edge of ref_pfd, half a period after the comparison.
- **Word latched for a search.** The sequencer keeps its own copy of the word, which the band search counts against and the divider receives. A search never mixes two words, and a new word starts it again.
- **Band for the trim.** The integer-mode trim runs at N × 50 MHz, which the band chosen for N.f may not reach (N.f = 10.98 needs 549 MHz, the trim 500 MHz). The band is searched for N × 50 MHz before the trim.
- **Band rounding.** After the last bit of the binary search, the counts of the two bands on either side of the target are compared and the nearer band is kept, because a plain binary search can end one band short of a band that holds the target. The counts resolve about 1 %, so a target within about 1 % of the point between two bands can end in either (see the note Band search).
- **Band fail.** STATUS[1] is set when the kept band's count lies more than 7.8 % from the target's, that is, when vctrl would settle outside the control window. It reports the search for the word in use and holds until the next search.
- **Divider ratio.** Every ratio presented lies within 7 to 19, including the search's ratio and the first ratio after a wake.
- **Standby requests.** A request is taken only in the locked state and waits until then. The wake does not search the band again, and a word written during standby is acted on after the wake.
- **Wake remainder.** The first ratio after release carries the whole part of the kept phase error, as far as the clamp to 7 to 19 allows. The rest (up to half a VCO period, or up to 2.5 when the clamp acts) is taken out of the phase error at wake and restored slowly enough that the frequency moves by well under 100 ppm. The remainder reaches the code of the fourth divider edge after the release, which is the first one compared.
- **Phase error.** The phase error that drives the DAC is formed each cycle from the modulator's first-stage sum and carries, not kept as a running sum, so a wrong value stored during a short divider cycle clears within three cycles.
- **Word changes.** A word that reaches the datapath moves the ratio in one piece, integer part and fraction together, and the phase error follows the ratios actually presented. An integer word stops the modulator's dither, so the ratio settles on N. Words outside 10.0 to 16.0 and pump tables with a zero entry are refused at the register block, which keeps the held value and the lock. The word crosses to clk_div by a request and acknowledge handshake.
- **Lock detection.** A fractional word and the trim's dither move the divider edge by up to two VCO periods, which can be more than half the window (2 ns periods at N = 10 against a 1.9 ns half window at the short end of the delay line). Only comparisons whose edge the datapath expects within 3/4 of a VCO period of ref_pfd are held to the window, and every comparison is held to one divider edge a reference cycle.
- **Lock reporting.** STATUS[0] reports lock at the word in WORD only. It is 0 while a search or a restore holds the loop open and from the start of the trim's search until the lock at N.f after the trim. STATUS[3] is set with that lock and stays set, so from then on STATUS[0] drops only on a real loss of lock, in standby, or during a search for a new word, which STATUS[6] reports.
- **Trim failure.** A trim that ends with g at either end of its range, or whose offset servo finds no toggle, sets STATUS[2] and leaves the loop closed and locked. At an integer word with a band override the raw lock is held from the first lock to the end, although STATUS[0] reads 0 during the trim.
