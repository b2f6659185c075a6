# Divider

The divider takes the oscillator's complementary outputs and divides by the 5-bit word p (N = 7 to 19 in use). It is built from one 2/3 TSPC cell as a prescaler at the full input rate and a 4-bit down counter clocked by the prescaler output. The counter holds P = p[4:1] and the prescaler divides by 3 once a cycle when p0 is set, so a cycle lasts 2P + p0 input periods. A 5-bit register, loaded on the rising edge of out, feeds both, so every part of the divider reads one word for the whole cycle. The reason for not using a chain of 2/3 cells with modulus extension is given in the note on modulus extension.

## Ports

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.8 V, ground |
| clkp | input | oscillator output, clocks the prescaler on its rising edge |
| clkn | input | oscillator complement, drives a copy of the clkp input buffer and its load only |
| p0 .. p4 | input | ratio word, p0 is the LSB, CMOS levels |
| rstb | input | low holds the divider in reset |
| out | output | divided clock for the PFD and the logic, CMOS |

## Operation

The word at p0..p4 is latched on each rising edge of out, and it sets the length of the cycle that starts at that same edge. A flip-flop of the logic clocked by out therefore presents, during cycle n, the ratio of cycle n + 1, and the word has a whole cycle to settle before it is latched.

Inside a cycle the counter counts prescaler periods down to 1 and reloads P. The swallow request for the prescaler is registered on the falling edge of its output two input periods before the prescaler reads it, which keeps that path off the critical 1.1 ns loop at 900 MHz. Out is a registered signal and stays high for 4 input periods, or 5 when p0 is set, so it is high for at least three periods at every ratio in use.

| Word | Result |
|---|---|
| 6 to 31 | divides by the word, any sequence of words |
| 4, 5 | divides, but the cycle after a change of word can be off |
| 0 to 3 | loaded as 4 to 7 so the counter can never hold itself at 1 and stop out |

## Reset and wake

While rstb is low the prescaler is held in the state before its output rises, the counter at 3 and out low. The TSPC nodes are held by the reset devices, so the clock may stop during reset. The first rising edge of out comes on the first rising edge of clkp after rstb goes high, and the word at p at that edge sets the first cycle. Release rstb at least half an input period before that clkp edge. The delay from the edge of the clock source to out is about 0.47 ns at ff_cold and 0.73 ns at ss_hot (900 MHz, schematic).

## Instance

```
Xdiv vdd vss outp outn p0 p1 p2 p3 p4 rstb clk_div divider
```

Drive p0..p4 from kit flip-flops clocked by clk_div, through kit buffers if the wire is long. Load out with the PFD input and one kit buffer.

## Testbench

`benches/divider.sp` runs the divider at 500 MHz and at 800 MHz from kit inverters with 100 ps source edges. Kit flip-flops clocked by out, through a kit buffer, present the words 7, 12, 7, 8, 19, 13 twice, their D inputs fed from PWL sources through kit buffers and changed 2.5 input periods after each expected output edge. The flip-flops start at the word 7 through `.ic` on their slave latch, because the kit cell has no reset. The `.control` block counts the rising edges of clkp in every output cycle and compares each count with the word that was presented. The count from the release of rstb to the first output edge must be 1. A cycle that never ends, because out stopped or an edge is missing, counts as a miscount.

| Figure | Meaning |
|---|---|
| miscounts | output cycles whose length differs from the word presented, both frequencies |
| cycles_checked | cycles compared, 14 at each frequency |
| idd_800_ua | mean supply current of the divider at 800 MHz, over the counted cycles |

Run it with `signoff sim signoff/pll.toml divider --corner tt` from the project root.

## Results

All figures are from the schematic with estimated wire loads.

| Corner | Run | miscounts / cycles_checked | idd_800_ua | CPU |
|---|---|---|---|---|
| tt | signoff sim | 0 / 28 | 174.6 | 91 s |
| ss_hot | signoff sim | 0 / 28 | 173.4 | 88 s |
| ff_cold | signoff sim | 0 / 28 | 182.9 | 114 s |
| ss, 1.71 V, -40 C | testbench with a local corner header | 0 / 28 | 159.9 | 91 s |
| ff, 1.71 V, 125 C | testbench with a local corner header | 0 / 28 | 182.2 | 92 s |

The two crossings are outside CI. The same testbench with its second run moved from 800 MHz to a higher input frequency gave no miscount at 900 MHz (tt, ss_hot, ff_cold) and at 1.2 GHz (ss_hot). The CPU times were taken on a shared machine and vary by about 20%. At 800 MHz the divider draws about 0.32 mW at tt.
