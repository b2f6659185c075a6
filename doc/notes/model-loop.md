# Behavioural loop model

The behavioural model closes the synthesizer's loop in ngspice with the real logic. The oscillator is a Verilog-A module compiled by OpenVAF, the phase detector, pump with DAC units, divider, reference delay line and filter are behavioural subcircuits, and `pll_logic` runs through `d_cosim` in Icarus. Every subcircuit has the ports of the transistor block that it stands for, so a deck can swap a block for its transistor netlist.

## Blocks

| Subcircuit | File | Model | Parameters |
|---|---|---|---|
| `vco` | `model/behavioural.sp`, `model/vco.va` | frequency f0 + kvco (vctrl − v0) with a soft floor at 10 MHz, phase integrated on an internal node, outputs `tanh` of 4 sin(2π phase) through 100 Ω, phase held while `en` is low, band pins ignored | `f0`, `kvco`, `v0`, `vlevel` |
| `refdelay` | `model/behavioural.sp` | `ref_pfd` is `ref_in` delayed by `delay`, `win` is high for `window` from each rising edge of `ref_in` | `delay` 2.5 ns, `window` 5 ns |
| `pfd` | `model/behavioural.sp` | two XSPICE flip-flops with an AND reset whose rising delay is `treset` | `treset` 250 ps |
| `pumpdac` | `model/behavioural.sp` | ports of `dac_array` followed by `code0` to `code3`; (code + 1) × `ipump` switched by `up` and `dn`, and while `win` is high a source of 16 units less each enabled unit | `ipump`, `up_scale`, `dn_scale`, `iunit`, `source_scale`, `unit0` to `unit31` |
| `filter` | `model/behavioural.sp` | ideal R and C, isolation and preset switches as conductances of `gon` | `c1`, `r1`, `c2`, `r3`, `c3`, `gon` |
| `divider` | `model/behavioural.sp` | five-bit counter clocked by `clkp` − `clkn`, output high for three VCO periods, ratio latched on its own rising output edge | `tgate` |

The pump and DAC scale factors and the 32 unit factors default to 1. They are where the mismatch fitted from the pump and DAC benches goes.

## Running the loop

Build the oscillator and the logic into your run folder, then start ngspice there. Note that the names of the compiled files must stay in lower case, because ngspice lowers the case of `sim_args`.

```
openvaf model/vco.va -o RUN/vco.osdi
iverilog -g2012 -s pll_logic_ivl -o RUN/pll_logic.vvp rtl/pll_logic_ivl.sv rtl/pll_logic.sv rtl/mash111.sv rtl/cancel.sv rtl/aux_sdm2.sv rtl/dwa.sv
cd RUN && ngspice -b $REPO/model/loop_model.sp
```

The deck writes `loop_model.txt` with the oscillator output, the divider output, `ref_pfd`, `vctrl`, `up` and `dn`, one time column before each. Its parameters are the following.

| Parameter | Default | Meaning |
|---|---|---|
| `n_int`, `word_start`, `word_step` | 15, 1038090, 1017119 | N.f = 15.99 until `tstep`, then 15.97 |
| `gain`, `band`, `cancel` | 177, 0, 1 | trim gain, band and cancellation enable given to the logic |
| `tstep`, `tstop` | 1 µs, 3 µs | word step and end of the run |
| `f0`, `kvco`, `v0` | 800 MHz, 176 MHz/V, 0.9 V | oscillator law |
| `tdiv0`, `tlate` | 14.20 ns, 0.5 ns | mean divider edge modulo 20 ns, and how late the reference comes |
| `tcompare` | 150 ns | start of the phase comparison and of the DAC window |

The filter starts at the control voltage that the oscillator needs for the first word. The phase detector and the DAC window are held off until `tcompare`, because for seven divider cycles after reset the logic runs integer ratios and its phase accumulator does not yet track the divider. `tdiv0` comes from an open-loop run with `tcompare` set past `tstop`, so if you change the word, the oscillator law or the start-up, rerun that and update it. To see the loop without cancellation, set `cancel=0`. An integer-N run needs only `word_start=0 word_step=0` and the wanted `n_int`.

## Results

Every figure comes from the model with nominal parameters and no kit models (typical corner). Settling counts from `tcompare` for the phase step and from `tstep` for the word step, and ends when the mean frequency over every later window of 20 reference cycles stays within 100 ppm. The phase ripple is the spread of the oscillator's rising edges about a straight-line fit over the last microsecond.

| Run | Figure | Value |
|---|---|---|
| integer-N, N = 16, constant ratio, no logic | frequency error over the last microsecond | 2.8 ppm |
| | first comparison, divider minus reference | −0.50 ns |
| | static phase error | −4.9 ps |
| | settling of the phase to 50 ps, to 10 ps | 0.30 µs, 1.22 µs |
| `loop_model.sp`, `cancel=1` | first comparison, divider minus reference | −0.51 ns |
| | frequency error over the last microsecond | −29 ppm |
| | settling after the phase step, after the word step | 0.75 µs, 1.32 µs |
| | phase ripple, rms and peak to peak | 9.2 ps, 50 ps |
| | `vctrl` ripple, peak to peak | 20.6 mV |
| `loop_model.sp`, `cancel=1`, `tstop=6u` | mean frequency error over 1 µs windows starting 2.5 to 5 µs | −16 to +14 ppm |
| `loop_model.sp`, `cancel=0` | frequency error over the last microsecond | −29 ppm |
| | settling after the word step | not within 3 µs (192 ppm in the last windows) |
| | phase ripple, rms and peak to peak | 35.9 ps, 183 ps |
| | `vctrl` ripple, peak to peak | 70.7 mV |

Turning cancellation off makes the phase ripple four times larger and the control ripple three and a half times larger. The error over the last microsecond of a 3 µs run is still partly the settling tail of the word step, and in longer runs the error of a 1 µs window wanders by about 15 ppm with the modulator's slow pattern. The 3 µs run takes about 90 s of CPU time on one thread, the 6 µs run about 195 s and the integer-N run about 42 s.

## Limits

- The model takes no parameter from a block bench yet. The oscillator law, pump current and unit current are nominal design values.
- `adc_bridge` reports an edge at the first time point after the crossing, so every edge that the phase detector and divider see can be late by up to one step (10 ps here).
- The band pins and `ib` are ignored. Choose `f0` for the band in use.
