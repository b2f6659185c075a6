# Registers

The register block (`rtl/regs.sv`) holds the frequency word, the pump table and the mode bits, and reports the state of the loop. It runs on clk_ref. The frequency word and the pump code of its integer part reach the clk_div side through a handshake (`rtl/word_sync.sv`). The block is built and tested on its own and is not yet joined to `pll_logic`, whose co-simulation ports carry the word, the cancellation enable, the trim gain and the band directly.

## Port

| Signal | Direction | Width | Meaning |
|---|---|---|---|
| clk | in | 1 | clk_ref |
| rst_n | in | 1 | asynchronous reset, active low |
| select | in | 1 | access in this cycle |
| write | in | 1 | write when high, read when low |
| address | in | 3 | register address |
| write_data | in | 32 | value written |
| read_data | out | 32 | value read, valid in the cycle after the read |
| lock, band, trim, band_fail, trim_fail | in | 1, 4, 8, 1, 1 | state reported in STATUS |
| n_int, frac | out | 5, 20 | frequency word held |
| pump_code | out | 4 | pump table entry for the held N |
| cancel_en, standby, band_override, band_value, trim_override, trim_value | out | 1, 1, 1, 4, 1, 8 | mode fields |

A write takes effect at the rising clk_ref edge on which select and write are high. A read presents its value on read_data after the same edge and holds it until the next read.

## Map

| Address | Name | Access | Reset | Bits |
|---|---|---|---|---|
| 0 | WORD | read, write | 0x00A0_0000 (10.0) | [24:20] N, [19:0] fraction f, [31:25] must be 0 |
| 1 | PUMP | read, write | 0x0FED_CBA9 | [4k+3:4k] pump code for N = 10 + k, k = 0 to 6 |
| 2 | MODE | read, write | 0x00B1_0001 | [0] cancellation enable, [1] standby request, [2] band override, [7:4] band value, [8] trim override, [23:16] trim value |
| 3 | STATUS | read, write 1 to clear | 0 | [0] lock, [1] band fail, [2] trim fail, [4] word refused, [5] pump table refused, [11:8] band, [23:16] trim value |
| 4 to 7 | | read as 0 | | writes are ignored |

The ratio is N.f = N + f / 2^20. The reset word is 10.0, and the reset pump table holds code = N − 1 for every N, so Icp = 10 µA × N. The reset trim value is 177 (g = 0.69). MODE bits that are not listed read as 0.

## Refused values

The block refuses a value that the loop cannot use and keeps the value that it held.

| Register | Refused when | Flag |
|---|---|---|
| WORD | N.f below 10.0 or above 16.0 (N outside 10 to 16, or N = 16 with f ≠ 0), or any of bits [31:25] set | STATUS[4] |
| PUMP | any of the seven entries is 0 | STATUS[5] |

A refused write changes no output and starts no transfer to clk_div, so a locked loop stays locked. The flags stay set until you write 1 to them at STATUS. Note that a refused PUMP write leaves the whole table as it was, also the entries that were legal.

## Word crossing

The word, with the pump code of its N, crosses to clk_div as one 29-bit value {pump code, N, f}. When the held value differs from the one last sent and no transfer is under way, the clk_ref side loads a holding register and toggles a request. The clk_div side takes the holding register two flip-flops after the request arrives and returns the toggle as an acknowledge, which the clk_ref side also synchronises with two flip-flops. The holding register does not change while a transfer is under way, so clk_div only ever takes a whole word that the block held. A value written during a transfer waits for it, and only the last value written is sent.

With clk_div between 13.5 and 31 ns, a word reaches clk_div within 13 reference cycles of its write, including one transfer already under way. Both sides must be reset from the same rst_n (the clk_div side through the logic's synchronised reset), because a clk_div reset alone would leave the word taken there at its reset value while the clk_ref side holds another.

## Verification

`tests/test_regs.py` runs `tb/regs_tb.sv` in Icarus. It checks the reset values, the pump code for each N, six illegal words and a pump table with each entry zero (held value, flag, no transfer, lock still reported), the mode mask and the status fields. It then makes 300 writes at irregular spacing while clk_div steps through periods of 13.5 to 31 ns, and checks that the holding register never moves during a transfer, that clk_div takes no value that the block never held and that it ends with the last word written. In the Icarus run of `tests/test_regs.py` with the present RTL, 85 checks pass, 210 words cross and the longest settling is 8 reference cycles. The protocol check fails a version of the crossing that reloads the holding register during a transfer (156 moves in the same run).
