# Logic datapath

The datapath turns the 20-bit frequency word into a ratio for the divider and a DAC code for the cancellation units. Everything except the last register runs on the rising edge of clk_div. A MASH 1-1-1 (`rtl/mash111.sv`) produces the ratio offset y from −3 to +4 and adds it to the integer part of the word that produced it. The cancellation block (`rtl/cancel.sv`) forms the phase error dphi = Σ(y − f) in VCO periods, scales it by 8 c g and clips it to −15 to +14 with ten fraction bits kept. A second-order error-feedback modulator (`rtl/aux_sdm2.sv`) turns that fraction into a correction of −1 to +2, so the DAC code (integer part plus correction) stays within −16 to +16 in a six-bit field. The rotator (`rtl/dwa.sv`) enables 16 + code units out of 32, starting at a pointer that advances by the number of units used. `rtl/datapath.sv` joins them, adds the trim's dither and offset and the wake's first ratio and remainder, and registers the enables again on the falling edge of clk_ref. The logic top `pll_logic` uses `datapath` directly, and `rtl/pll_datapath.sv` maps it onto the 48-bit co-simulation vectors of the loop bench.

## Phase error

dphi is not kept as a running sum. With s1 the first stage's sum (a fraction of 2^20) and c2, c3 the carries of the second and third stages indexed like y, the sum of y[n] − f[n−2] telescopes to

dphi[n] = c2[n−1] + c3[n] − c3[n−1] − s1[n−2]

where f[n−2] is the word that produced the first stage's carry in y[n]. `rtl/mash111.sv` forms this value from two delayed copies of `sum1` and its carry registers, and `rtl/cancel.sv` registers it. The result equals the running sum bit for bit, also while the word changes and while the later stages are idled on an integer word, and lies within (−2, 2]. A wrong value stored in `dphi` or in a delayed copy of `sum1`, for example by a late path while the ring is still fast after a word change, is gone from dphi after at most two cycles and from the clipped product one cycle later (see the note Phase error after a late path). An upset in the first stage's sum or carries changes the ratio sequence as well and leaves dphi a fixed part of a VCO period away from the divider's phase, which the loop takes up as a phase step. One in the later stages changes the ratios and dphi alike, because the expression holds for any carries of those stages.

## Integer words

When the fraction is 0, the second and third stages are cleared and stop carrying, so y is 0 from the second cycle on and the ratio settles on N. The first stage keeps its sum, so dphi stays at −s1, the part of a VCO period that the divider is behind after the last fractional word, and the DAC keeps cancelling it. A later fractional word restarts the two stages from zero. The integer part is delayed with the fraction inside the modulator, so a word change reaches the ratio in one piece (see the note Divider ratio out of range after a word change).

## Channel factor

The channel factor c = (pump code + 1) / N.f is computed by a restoring divider, one quotient bit a cycle, whenever the pump code or the word changes. It takes 14 cycles, and the previous c is used until then. After reset c is zero, so the code stays at 0 until the first division has finished, about 18 cycles after the release. c x g is registered every cycle, so a new trim word takes effect at once.

## Pipeline

The modulator is feed-forward, so dphi is computed three cycles ahead of the ratio that it describes. After divider edge k the registers hold the following.

| Register | Holds after edge k |
|---|---|
| `ratio_delay[2]` (presented as p) | N + y[k+2], latched by the divider at edge k+1 |
| `u_mash.sum1` | s1[k+5] |
| `u_mash.sum1_delay1`, `sum1_delay2` | s1[k+4], s1[k+3] |
| `u_cancel.dphi` | dphi[k+4] |
| `u_cancel.product` | 8 c g dphi[k+3], before clipping |
| `code` | code for dphi[k+2] |
| `enable_div`, `pointer` | rotated enables for dphi[k+1] |
| `kept_phase` | dphi[k+1], the phase error kept through standby |
| `small_delay[3]` | flag of dphi[k+1] less than 3/4 of a VCO period in size, after the wake remainder |
| `enable`, `small_phase` (falling clk_ref) | copied from `enable_div` and `small_delay[3]` half a reference period after the comparison of edge k, held through the window of edge k+1 |

The divider edge k+1 therefore meets the enables computed from its own phase error. In lock the divider edge is within 4 ns of ref_pfd, so `enable_div` has been stable for at least 3.5 ns when clk_ref falls, and the next clk_div edge comes no earlier than 13.9 ns after the last.

The ratio word sampled at divider edge k is latched by the divider at edge k + 6. The ratio pipeline and the modulator start from zero and present n_int until they have filled, so the divider runs 7 f VCO periods behind dphi after each reset (see the note Divider phase after reset). A locked loop takes this up as a fixed phase step.

## Number formats

| Quantity | Format | Note |
|---|---|---|
| dphi | signed Q3.20, VCO periods | within (−2, 2) |
| c | unsigned Q1.12 | clamped below 2 |
| c x g | unsigned Q1.12 | g = value / 256 |
| product | signed, 10 fraction bits | dphi enters with 12 fraction bits |
| code | signed 6 bits | −16 to +16 |

## Ports

Besides the clocks, the reset and the word, `datapath` has the inputs and outputs that the trim, the standby sequencer and the lock detector use.

| Signal | Direction | Width | Meaning |
|---|---|---|---|
| cancel_force | in | 1 | code formed even while cancel_en is low (the trim's gain run) |
| offset | in | 9 | signed DAC offset in 1/64 of a code, added ahead of the clip (the trim's offset servo) |
| dither | in | 1 | delay of one VCO period for this cycle's divider edge (the trim's dither) |
| ratio_offset, ratio_offset_valid | in | 4, 1 | round(dphi) of a wake, added to the first ratio only |
| phase_offset | in | 23 | wake remainder, signed Q3.20, subtracted from dphi before the code is formed |
| small_phase | out | 1 | the comparison in the coming window is expected within 3/4 of a VCO period, for the lock detector's `judge` |
| kept_phase | out | 23 | dphi of the divider edge after the last one, read by the standby sequencer while clk_div is stopped |

The co-simulation top `pll_datapath` ties every one of these inputs to 0, so its outputs are those of the datapath alone, and maps the rest as follows.


| Bits | Signal | Bits | Signal |
|---|---|---|---|
| din[0] | clk_div | dout[4:0] | p, ratio for the next divider cycle |
| din[1] | clk_ref | dout[36:5] | en[31:0] |
| din[2] | rst_n, asynchronous assert | dout[40:37] | pump code = n_int − 1 |
| din[3] | cancel_en | dout[44:41] | band = band_in |
| din[8:4] | n_int | dout[47:45] | zero |
| din[28:9] | frac | | |
| din[36:29] | trim gain g | | |
| din[40:37] | band_in | | |

While rst_n is low, p = n_int and 16 units are enabled. cancel_en low forces code 0, which still rotates 16 units a cycle.

## Testbench

`tests/test_rtl.py` compiles `tb/datapath_tb.sv` with the four blocks, `rtl/datapath.sv` and `rtl/pll_datapath.sv` (`iverilog -g2012`), runs it against `pll_datapath` with vvp and fails on any failed check or a missing summary line. The testbench places each divider edge p x Tvco after the last one, so the ratio loop is closed in the testbench, and keeps the edges on the reference grid plus the divider phase. It keeps that phase against the word from which each ratio was formed. For each constant word it checks the mean ratio against N.f within 4 / cycles, the ratio range, the bound on dphi, the code range, the code against 8 c g dphi of the next divider edge within ±2.02, the mean and 64-cycle sums of that error, the number of enabled units against 16 + code, the full enable word against the rotation model, and that no output is x or z after reset. In every cycle of every run it checks that the presented ratio is within 7 to 19, that dphi equals the divider's phase, and that the ratio equals N once the word and the two words after it are integer.

The testbench also keeps its own model of dphi as the running sum of y − f and carries it through the product, the clip, the auxiliary modulator and the code register, using the design's c x g. In every normal run, dphi, the clipped product and the DAC code must equal the model in every cycle. Three runs alternate two words with 200 writes each, at gaps that step through 1 to 37 divider cycles (15.999 and 16.0, 10.001 and 10.0, 15.999 and 10.001); they skip the code checks against the divider's phase, because c changes with the word, but keep every other check. Two further runs at N.f = 10.05 force a wrong value for one clk_div cycle, first into `dphi` (one VCO period added) and then into `u_mash.sum1_delay1` (top bit inverted). In these runs dphi and the clipped product must equal the model again within three cycles and stay equal, the phase checks skip the six cycles after the upset, and the running sum of the difference between the DAC code and the model's code must stay within ±4 (see the note Phase error after a late path for why the code itself keeps a bounded difference).

Run it with pytest from the repository root. It takes about 50 s. The figures below come from that Icarus run with the present RTL.

| N.f | g | Cycles | Ratio | Mean ratio error | Code | Max abs dphi |
|---|---|---|---|---|---|---|
| 10.001 | 177 | 50,000 | 7 to 13 | 2.0e−5 | −11 to 11 | 1.947 |
| 10.25 | 177 | 50,000 | 8 to 13 | 0 | −8 to 9 | 1.500 |
| 12.5 | 177 | 50,000 | 11 to 14 | 0 | −3 to 6 | 1.000 |
| 15.97 | 177 | 50,000 | 13 to 19 | 1.6e−5 | −11 to 11 | 1.984 |
| 15.99 | 177 | 50,000 | 13 to 19 | −2.8e−5 | −11 to 11 | 1.994 |
| 15.999 | 177 | 50,000 | 13 to 19 | −1.4e−6 | −11 to 11 | 1.961 |
| 10.001 | 255 | 25,000 | 7 to 13 | 4.1e−5 | −15 to 16 | 1.945 |
| 15.999 | 255 | 25,000 | 13 to 19 | −2.2e−6 | −15 to 15 | 1.953 |
| 12.5, cancellation off | 177 | 5,000 | 11 to 14 | 0 | 0 | 1.000 |
| 13.0 | 177 | 5,000 | 13 | 0 | 0 | 0 |
| 16.0 | 177 | 5,000 | 16 | 0 | 0 | 0 |
| 15.999 and 16.0, alternating | 177 | 3,864 | 13 to 19 | | | |
| 10.001 and 10.0, alternating | 177 | 3,864 | 7 to 13 | | | |
| 15.999 and 10.001, alternating | 177 | 3,864 | 7 to 18 | | | |
| 10.05, `dphi` upset | 177 | 5,000 | 7 to 13 | −1.9e−7 | −11 to 10 | 1.900 |
| 10.05, `sum1_delay1` upset | 177 | 5,000 | 7 to 13 | −1.9e−7 | −11 to 11 | 1.900 |

All 237 checks pass, and no cycle of a normal run differs from the running-sum model or from the divider's phase. The mean code error is at most 0.0015 in magnitude, which is the truncation of dphi to 12 fraction bits. The earlier length of 200,000 cycles a word widened some code ranges by one code (−12 to 12 at 10.001) and changed no check. The testbench fails when the pointer is held or when the sign of dphi is reversed, and it fails the first version of the ratio pipeline on the alternating writes (see the note Divider ratio out of range after a word change). Pass `+cycles=N` to vvp to run each constant word for N cycles instead of 50,000.

Synthesis with `yosys -p "read_slang rtl/mash111.sv rtl/cancel.sv rtl/aux_sdm2.sv rtl/dwa.sv rtl/datapath.sv rtl/pll_datapath.sv; synth -top pll_datapath"` gives 3500 generic cells, 387 of them flip-flops. With the trim and wake inputs tied to 0, most of their logic is removed.

## Co-simulation

The Icarus shim of ngspice handles ports of at most 32 bits, so compile the datapath under its shell module `pll_logic_ivl` (see the note Logic co-simulation with Icarus: port width) and keep the path of the compiled file in lower case. `make rtl` does this:

```
iverilog -g2012 -s pll_logic_ivl -o pll_datapath.vvp rtl/mash111.sv rtl/cancel.sv rtl/aux_sdm2.sv rtl/dwa.sv rtl/datapath.sv rtl/pll_datapath.sv rtl/pll_logic_ivl.sv
```

The model and instance lines are as follows. The bridge lines take analog nodes in and out in the order of din and dout.

```
.model to_digital adc_bridge in_low=0.9 in_high=0.9 rise_delay=5p fall_delay=5p
.model to_analog dac_bridge out_low=0 out_high=1.8 out_undef=0.9 t_rise=5p t_fall=5p
.model pll_cosim d_cosim simulation="ivlng" sim_args=["pll_logic.vvp"] delay=10p
adut [din31 din30 din29 din28 din27 din26 din25 din24 din23 din22 din21 din20 din19 din18 din17 din16 din15 din14 din13 din12 din11 din10 din9 din8 din7 din6 din5 din4 din3 din2 din1 din0 din47 din46 din45 din44 din43 din42 din41 din40 din39 din38 din37 din36 din35 din34 din33 din32] [dout31 dout30 dout29 dout28 dout27 dout26 dout25 dout24 dout23 dout22 dout21 dout20 dout19 dout18 dout17 dout16 dout15 dout14 dout13 dout12 dout11 dout10 dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 dout47 dout46 dout45 dout44 dout43 dout42 dout41 dout40 dout39 dout38 dout37 dout36 dout35 dout34 dout33 dout32] pll_cosim
```
