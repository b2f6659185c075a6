# Logic datapath

The datapath turns the 20-bit frequency word into a ratio for the divider and a DAC code for the cancellation units. Everything except the last register runs on the rising edge of clk_div. A MASH 1-1-1 (`rtl/mash111.sv`) produces the ratio offset y from −3 to +4. The cancellation block (`rtl/cancel.sv`) forms the phase error dphi = Σ(y − f) in VCO periods, scales it by 8 c g and clips it to −15 to +14 with ten fraction bits kept. A second-order error-feedback modulator (`rtl/aux_sdm2.sv`) turns that fraction into a correction of −1 to +2, so the DAC code (integer part plus correction) stays within −16 to +16 in a six-bit field. The rotator (`rtl/dwa.sv`) enables 16 + code units out of 32, starting at a pointer that advances by the number of units used. `rtl/pll_logic.sv` joins them and registers the enables again on the falling edge of clk_ref.

## Phase error

dphi is not kept as a running sum. In the MASH 1-1-1, y[n] − f = −(e3[n] − 3 e3[n−1] + 3 e3[n−2] − e3[n−3]) exactly, where e3 is the third accumulator's residue (`sum3`, a fraction of 2^20) indexed like y, and f is the word that produced the first stage's carry in y[n]. The sum of y − f is therefore minus the second difference of e3, and `rtl/cancel.sv` computes it afresh each cycle from `sum3` and two delayed copies:

dphi[n] = −(e3[n] − 2 e3[n−1] + e3[n−2])

The result equals the running sum bit for bit, also while the word changes, and lies within (−2, 2) by construction. A wrong value stored in `dphi` or in a delayed copy, for example by a late path while the ring is still fast after a word change, is gone from dphi after at most two cycles and from the clipped product one cycle later (see rtl-dphi-upset.md). An upset in one of the modulator's own accumulators changes the ratio sequence as well and leaves dphi a fixed fraction of a VCO period away from the divider's phase, which the loop takes up as a phase step.

## Channel factor

The channel factor c = (pump code + 1) / N.f is computed by a restoring divider, one quotient bit a cycle, whenever the pump code or the word changes. It takes 14 cycles, and the previous c is used until then. After reset c is zero, so the code stays at 0 until the first division has finished, about 18 cycles after the release. c x g is registered every cycle, so a new trim word takes effect at once.

## Pipeline

The modulator is feed-forward, so dphi is computed three cycles ahead of the ratio that it describes. After divider edge k the registers hold the following.

| Register | Holds after edge k |
|---|---|
| `ratio_delay[2]` (presented as p) | y[k+2], latched by the divider at edge k+1 |
| `u_mash.sum3` | e3[k+5] |
| `u_cancel.residue_delay1`, `residue_delay2` | e3[k+4], e3[k+3] |
| `u_cancel.dphi` | dphi[k+4] |
| `u_cancel.product` | 8 c g dphi[k+3], before clipping |
| `code` | code for dphi[k+2] |
| `enable_div`, `pointer` | rotated enables for dphi[k+1] |
| `enable` (falling clk_ref) | copied from `enable_div` 7.5 ns after the comparison of edge k, held through the window of edge k+1 |

The divider edge k+1 therefore meets the enables computed from its own phase error. In lock the divider edge is within 4 ns of ref_pfd, so `enable_div` has been stable for at least 3.5 ns when clk_ref falls, and the next clk_div edge comes no earlier than 13.9 ns after the last.

The ratio pipeline and the modulator start from zero, so the divider runs 7 f VCO periods behind dphi after each reset (see rtl-reset-phase.md). A locked loop takes this up as a fixed phase step.

## Number formats

| Quantity | Format | Note |
|---|---|---|
| dphi | signed Q3.20, VCO periods | within (−2, 2) |
| c | unsigned Q1.12 | clamped below 2 |
| c x g | unsigned Q1.12 | g = value / 256 |
| product | signed, 10 fraction bits | dphi enters with 12 fraction bits |
| code | signed 6 bits | −16 to +16 |

## Top-level ports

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

`tests/test_rtl.py` compiles `tb/datapath_tb.sv` with the five modules (`iverilog -g2012`), runs it with vvp and fails on any failed check or a missing summary line. The testbench places each divider edge p x Tvco after the last one, so the ratio loop is closed in the testbench, and keeps the edges on the reference grid plus the divider phase. It checks the mean ratio against N.f within 4 / cycles, the ratio range, the bound on dphi, the code range, the code against 8 c g dphi of the next divider edge within ±2.02, the mean and 64-cycle sums of that error, the number of enabled units against 16 + code, the full enable word against the rotation model, and that no output is x or z after reset.

The testbench also keeps its own model of dphi as the running sum of y − f and carries it through the product, the clip, the auxiliary modulator and the code register, using the design's c x g. In every normal run, dphi, the clipped product and the DAC code must equal the model in every cycle. Two further runs at N.f = 10.05 force a wrong value for one clk_div cycle, first into `dphi` (one VCO period added) and then into `residue_delay1` (top bit inverted). In these runs dphi and the clipped product must equal the model again within three cycles and stay equal, the phase checks skip the six cycles after the upset, and the running sum of the difference between the DAC code and the model's code must stay within ±4 (see rtl-dphi-upset.md for why the code itself keeps a bounded difference).

Run it with pytest from the repository root. It takes about 3.5 minutes.

| N.f | g | Cycles | Ratio | Mean ratio error | Code | Max abs dphi |
|---|---|---|---|---|---|---|
| 10.001 | 177 | 200,000 | 7 to 13 | 4.8e−6 | −12 to 12 | 1.965 |
| 10.25 | 177 | 200,000 | 8 to 13 | 0 | −8 to 9 | 1.500 |
| 12.5 | 177 | 200,000 | 11 to 14 | 0 | −3 to 6 | 1.000 |
| 15.97 | 177 | 200,000 | 13 to 19 | −6.3e−6 | −11 to 12 | 1.984 |
| 15.99 | 177 | 200,000 | 13 to 19 | −6.8e−6 | −11 to 11 | 1.994 |
| 15.999 | 177 | 200,000 | 13 to 19 | −5.8e−6 | −11 to 11 | 1.988 |
| 10.001 | 255 | 100,000 | 7 to 13 | 1.0e−5 | −16 to 16 | 1.953 |
| 15.999 | 255 | 100,000 | 13 to 19 | 9.1e−6 | −16 to 15 | 1.988 |
| 10.05, `dphi` upset | 177 | 20,000 | 7 to 13 | −1.9e−7 | −11 to 12 | 1.947 |
| 10.05, residue upset | 177 | 20,000 | 7 to 13 | −1.9e−7 | −12 to 11 | 1.947 |

All 160 checks pass, and no cycle of a normal run differs from the running-sum model. The mean code error is at most 0.0015 in magnitude, which is the truncation of dphi to 12 fraction bits. The testbench fails when the pointer is held or when the sign of dphi is reversed.

Synthesis with `yosys -p "read_slang rtl/mash111.sv rtl/cancel.sv rtl/aux_sdm2.sv rtl/dwa.sv rtl/pll_logic.sv; synth -top pll_logic"` gives 3584 generic cells, 362 of them flip-flops.

## Co-simulation

The Icarus shim of ngspice handles ports of at most 32 bits, so compile the logic under the shell module given in rtl-cosim-port-width.md and keep the path of the compiled file in lower case:

```
iverilog -g2012 -o pll_logic.vvp pll_logic_ivl.sv rtl/mash111.sv rtl/cancel.sv rtl/aux_sdm2.sv rtl/dwa.sv rtl/pll_logic.sv
```

The model and instance lines are as follows. The bridge lines take analog nodes in and out in the order of din and dout.

```
.model to_digital adc_bridge in_low=0.9 in_high=0.9 rise_delay=5p fall_delay=5p
.model to_analog dac_bridge out_low=0 out_high=1.8 out_undef=0.9 t_rise=5p t_fall=5p
.model pll_cosim d_cosim simulation="ivlng" sim_args=["pll_logic.vvp"] delay=10p
adut [din31 din30 din29 din28 din27 din26 din25 din24 din23 din22 din21 din20 din19 din18 din17 din16 din15 din14 din13 din12 din11 din10 din9 din8 din7 din6 din5 din4 din3 din2 din1 din0 din47 din46 din45 din44 din43 din42 din41 din40 din39 din38 din37 din36 din35 din34 din33 din32] [dout31 dout30 dout29 dout28 dout27 dout26 dout25 dout24 dout23 dout22 dout21 dout20 dout19 dout18 dout17 dout16 dout15 dout14 dout13 dout12 dout11 dout10 dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 dout47 dout46 dout45 dout44 dout43 dout42 dout41 dout40 dout39 dout38 dout37 dout36 dout35 dout34 dout33 dout32] pll_cosim
```
