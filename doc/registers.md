# Registers

The logic top `pll_logic` (`rtl/pll_logic.sv`) joins the register block, the band search, the lock detector, the standby sequencer, the trim and the cancellation datapath. You reach it through one register port on clk_ref, the reference as the detector sees it (ref_pfd). The sequencer takes the frequency word from WORD at the points that the Operating modes guide gives, and that word, the pump code of its integer part and the trim setting reach the clk_div side through a handshake (`rtl/word_sync.sv`).

## Top-level ports

For co-simulation the top has one input vector and one output vector. Compile it under `pll_logic_shell` (`rtl/pll_logic_shell.sv`), whose ports are at most 32 bits wide: `din_low` is din[31:0], `din_high` is din[47:32], and `dout_low`, `dout_middle` and `dout_high` are dout[31:0], dout[63:32] and dout[95:64]. Connect each port most significant bit first (see the note Logic co-simulation with Icarus: port width).

| Bits | Signal | Meaning | Source |
|---|---|---|---|
| din[0] | clk_div | divider output | clk_div of `pll_analog` |
| din[1] | clk_ref | ref_pfd from the delay line | clk_ref of `pll_analog` |
| din[2] | rst_n | asynchronous reset, active low | host |
| din[3] | select | register access in this cycle | host |
| din[4] | write | write when high, read when low | host |
| din[7:5] | address | register address | host |
| din[39:8] | write_data | value written | host |
| din[40] | sample | bang-bang sampler, high when the divider edge came before the sampling edge of ref_pfd | sample of `pll_analog` |
| din[41], din[42] | up, dn | detector outputs, for lock detection | lock_up and lock_dn of `pll_analog` |
| din[43] | win | DAC window from the delay line | lock_win of `pll_analog` |
| din[47:44] | | tie to 0 | |

The analog top gives the logic ref_pfd itself on clk_ref, so that the logic's clock and the ring's release at wake fall on the comparison edge, and drives lock_up, lock_dn and lock_win from kit buffers beside the detector and the delay line. Its netlist carries 30 fF of wire on each of these ports (and 100 Ω on clk_ref) and the logic's input pins (7.4 fF on clk_ref, 4 fF on each of lock_up and lock_dn, 7.2 fF on lock_win), so connect them to the logic with no further load. Never clock the logic from ref_in, because the lock detector samples up and dn at the window's edges and counts divider edges between falling clk_ref edges, and the ring's release at wake must come at the comparison.

| Bits | Signal | Meaning | After reset |
|---|---|---|---|
| dout[4:0] | p | ratio for the next divider cycle, the band search's ratio while it drives the divider | 10 |
| dout[36:5] | en[31:0] | DAC unit enables | 0x0000_FFFF |
| dout[40:37] | code[3:0] | pump code of the word on the clk_div side | 9 |
| dout[44:41] | band[3:0] | oscillator band | 8 |
| dout[45] | clear | detector held idle | 1 |
| dout[46] | wen | DAC window may open | 0 |
| dout[47], dout[48] | iso, isob | C1 isolated when iso is high | 0, 1 |
| dout[49] | preset | filter tied to vmid | 1 |
| dout[50] | pump_en | pump enabled | 0 |
| dout[51] | vco_en | ring running | 0 |
| dout[52] | rstb | divider running, low holds it in reset (standby, and the band search and restore while they change the band or ratio) | 0 |
| dout[84:53] | read_data | register value read | 0 |
| dout[95:85] | | always 0 | 0 |

Every output has the value in the last column from the assertion of rst_n. The sampler is a kit flip-flop in the analog top that samples the divider output at ref_pfd, and its value is taken at the clk_div edge after the comparison.

## Starting the synthesizer

After reset the logic waits in standby with the pump, the ring and the divider stopped. Wait two clk_ref cycles after the release of rst_n, because the register block leaves reset through a synchroniser and ignores earlier accesses. Then write WORD, PUMP and MODE, and clear MODE[1] to start the cold start described in the Operating modes guide. STATUS[0] is set at the first lock at N.f, about 6 µs after the bias wait, and STATUS[3] when the cold start has finished, which is once the loop has locked at N.f after the trim or 2048 cycles have passed without lock.

The logic drives neither bias_en nor buf_en of the analog top. Hold bias_en high from before the release of rst_n and through standby, because the pump holds dump at vctrl from the bias in standby and the bias wait runs only after reset. Hold buf_en high to pass the clock to clk_out.

MODE[2] (band override) skips the band searches and uses MODE[7:4]. MODE[8] (trim override) skips the trim and everything that it needs, and uses MODE[23:16] as g. A standby request (MODE[1]) is taken in the locked state once STATUS[3] is set.

## Register port

| Signal | Direction | Width | Meaning |
|---|---|---|---|
| clk | in | 1 | clk_ref |
| rst_n | in | 1 | asynchronous reset, active low |
| select | in | 1 | access in this cycle |
| write | in | 1 | write when high, read when low |
| address | in | 3 | register address |
| write_data | in | 32 | value written |
| read_data | out | 32 | value read, valid in the cycle after the read |
| lock, ready, band, trim, band_fail, trim_fail | in | 1, 1, 4, 8, 1, 1 | state reported in STATUS |
| searched | in | 1 | a band search started by a word change, high for one cycle, sets STATUS[6] |
| n_int, frac | out | 5, 20 | frequency word held |
| pump_code | out | 4 | pump table entry for the held N |
| pump_table | out | 28 | the whole pump table, from which the logic top takes the code for the word in the loop |
| cancel_en, standby, band_override, band_value, trim_override, trim_value | out | 1, 1, 1, 4, 1, 8 | mode fields |

A write takes effect at the rising clk_ref edge on which select and write are high. A read presents its value on read_data after the same edge and holds it until the next read.

## Map

| Address | Name | Access | Reset | Bits |
|---|---|---|---|---|
| 0 | WORD | read, write | 0x00A0_0000 (10.0) | [24:20] N, [19:0] fraction f, [31:25] must be 0 |
| 1 | PUMP | read, write | 0x0FED_CBA9 | [4k+3:4k] pump code for N = 10 + k, k = 0 to 6 |
| 2 | MODE | read, write | 0x00B1_0003 | [0] cancellation enable, [1] standby request, [2] band override, [7:4] band value, [8] trim override, [23:16] trim value |
| 3 | STATUS | read, write 1 to clear | 0 | [0] lock, [1] band fail, [2] trim fail, [3] ready, [4] word refused, [5] pump table refused, [6] band searched for a new word, [11:8] band, [23:16] trim value |
| 4 to 7 | | read as 0 | | writes are ignored |

The ratio is N.f = N + f / 2^20. The reset word is 10.0, and the reset pump table holds code = N − 1 for every N, so Icp = 10 µA × N. The reset trim value is 177 (g = 0.69). MODE bits that are not listed read as 0.

STATUS[0] reports lock at the word in the loop. It follows the lock detector in the lock at N.f and in the locked state, and reads 0 while a band search or a restore holds the loop open and from the start of the trim's band search until the loop has locked at N.f again, because the trim runs at N × 50 MHz. With MODE[2] set and a word with a fraction, the sequencer also clears the lock detector for one cycle when the word changes between N.f and N. STATUS[1] reports the band search for the word in use and STATUS[2] the trim, and both hold until the next one. STATUS[3] stays set from the end of the cold start until the next reset.

STATUS[6] is set when a word change starts a band search: a word outside the range of the band in use while the loop runs at N.f, or a word accepted during a search, which starts that search again. STATUS[0] then drops until the loop has locked in the new band. The flag stays set until you write 1 to it.

## Trim result

MODE[23:16] is the value from which the trim starts, and g itself while MODE[8] is set. STATUS[23:16] is the g in use. The trim (see the note Trim of the cancellation gain) sets STATUS[2] when g ends at 128 or 255 (0.5 or 1.0), when its offset servo reaches −4 or +4 codes without a toggle or makes 48 decisions, or when the loop has not locked in integer mode. A trim that fails leaves the loop closed and locked.

## Refused values

The block refuses a value that the loop cannot use and keeps the value that it held.

| Register | Refused when | Flag |
|---|---|---|
| WORD | N.f below 10.0 or above 16.0 (N outside 10 to 16, or N = 16 with f ≠ 0), or any of bits [31:25] set | STATUS[4] |
| PUMP | any of the seven entries is 0 | STATUS[5] |

A refused write changes no output and starts no transfer to clk_div, so a locked loop stays locked. The flags stay set until you write 1 to them at STATUS. Note that a refused PUMP write leaves the whole table as it was, also the entries that were legal.

## Frequency changes

A legal word written while the loop runs at N.f moves the loop at once when it lies within the range of the band in use, and otherwise starts a band search from the running state, which sets STATUS[6] and drops STATUS[0] for about 500 cycles (10 µs). The range is that of the band's count at vmid, ±7.8 %, measured by the last search (see the Operating modes guide). A word written during the trim is taken when the trim has ended, and one written in standby after the wake.

## Word crossing

The word crosses to clk_div as one value {trim override, trim value, pump code, N, f} of 38 bits, where N and f are the sequencer's copy of the word. When the held value differs from the one last sent and no transfer is under way, the clk_ref side loads a holding register and toggles a request. The clk_div side takes the holding register two flip-flops after the request arrives and returns the toggle as an acknowledge, which the clk_ref side also synchronises with two flip-flops. The holding register does not change while a transfer is under way, so clk_div only ever takes a whole word that the block held. A value written during a transfer waits for it, and only the last value written is sent.

With clk_div between 13.5 and 31 ns, a word reaches clk_div within 13 reference cycles of the sequencer taking it, including one transfer already under way. Both sides are reset from the same rst_n, the clk_div side through a synchroniser on clk_div, because a clk_div reset alone would leave the word taken there at its reset value while the clk_ref side holds another. While the ring is stopped or the divider held no word crosses. The cold start waits for the transfer before its first search, and a search runs the divider long enough in each trial for a new word to cross before the loop closes.

The other crossings are two-flop synchronisers for levels (integer mode and trim start to clk_div, trim done and fail to clk_ref). g crosses to STATUS through two flip-flops and is taken only when two readings agree, which is safe because g moves at most once in 32 clk_div cycles. The unit enables, the first-ratio offset of a wake and the wake remainder change on the falling clk_ref edge and are used on clk_div without a synchroniser, because in lock no divider edge comes near that edge.

## Verification

`tests/test_regs.py` runs `tb/regs_tb.sv` in Icarus. It checks the reset values, the pump code for each N, six illegal words and a pump table with each entry zero (held value, flag, no transfer, lock still reported), the mode mask and the status fields, the search flag set by its pulse, kept through writes of other bits and cleared by a write of 1, and the pump table output. It then makes 300 writes at irregular spacing while clk_div steps through periods of 13.5 to 31 ns, and checks that the holding register never moves during a transfer, that clk_div takes no value that the block never held and that it ends with the last word written. In the Icarus run of `tests/test_regs.py` with the present RTL, 90 checks pass, 211 words cross and the longest settling is 8 reference cycles. The protocol check fails a version of the crossing that reloads the holding register during a transfer (156 moves in an earlier run of the same testbench).

`tests/test_control.py` runs the whole top through eight cold starts, eleven wakes and a refused word around a cycle loop model (`tb/pll_logic_tb.sv`, see the note Logic top), and the reset bench runs it through a cold start, a standby and a wake. The logic bench writes words during every trial of a search and steps the word from 10.02 to 15.99 and back while running (see the note Logic bench).
