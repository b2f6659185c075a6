# Operating modes

The synthesizer has four modes. Locked operation runs in the loop benches. The band search, lock detection and standby sequencing are built as modules with their own testbenches (`rtl/band_search.sv`, `rtl/lock_detect.sv`, `rtl/standby.sv`) but are not yet joined to `pll_logic`, and the trim is not built. The rules below are what the sequencing must follow.

| Mode | What runs |
|---|---|
| Cold start | bias, band search with the filter preset to vmid, lock, trim of the cancellation gain in integer mode, then fractional mode with cancellation |
| Locked | modulator, cancellation and lock detection; cancellation can be turned off by a register bit |
| Standby | pump, DAC and ring stopped, divider held in reset, C1 isolated; the band, the modulator state, the phase error, the rotation pointer and the trim gain are kept |
| Wake | C1 reconnected, ring and divider released on one ref_pfd edge, no band search |

## Rules for the sequencer

- **Detector and DAC idle.** Whenever the loop is open (band search, standby, start-up), the phase detector's `clear` input is high and the DAC window is gated off, so that no lone reference edge can leave the pump on. In standby and start-up the divider is held in reset. During band search the divider runs at N so that its edges can be counted, while the clk_div side of the logic is held in reset. The detector is released just after the ref_pfd edge that starts the ring. The detector input exists, and the sequencers drive the window gate signal, but the gate in `dac_array` does not exist yet.
- **Band for the trim.** The integer-mode trim runs at N × 50 MHz, which the band chosen for N.f may not reach (N.f = 10.98 needs 549 MHz, the trim 500 MHz). The band is searched for N × 50 MHz before the trim and searched again for N.f before fractional mode.
- **Band rounding.** After the last bit of the binary search, the counts of the two bands on either side of the target are compared and the nearer band is kept, because a plain binary search can end one band short of a band that holds the target.
- **Wake remainder.** The first ratio after release carries the whole part of the kept phase error. The fraction that remains (up to half a VCO period) is taken out of the DAC code at wake and restored slowly enough that the frequency moves by well under 100 ppm. The relock run covers remainders near +0.5 and −0.5 as well as the largest |Δφ|.
- **Phase error.** The phase error that drives the DAC is formed each cycle from the modulator's first-stage sum and carries, not kept as a running sum, so a wrong value stored during a short divider cycle clears within three cycles. This rule is built (`rtl/mash111.sv`, `rtl/cancel.sv`).
- **Word changes.** A word written while the loop runs reaches the ratio in one piece, integer part and fraction together, and the phase error follows the ratios actually presented. An integer word stops the modulator's dither, so the ratio settles on N. Words outside 10.0 to 16.0 and pump tables with a zero entry are refused at the register block, which keeps the held value and the lock. The word crosses to clk_div by a request and acknowledge handshake. These rules are built (`rtl/mash111.sv`, `rtl/pll_logic.sv`, `rtl/regs.sv`, `rtl/word_sync.sv`), and the register block is not yet joined to the datapath (see the Registers guide).
