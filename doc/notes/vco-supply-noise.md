# Noise of the ring supply current

The ring's frequency follows the current that XPtail delivers into vtop, so the noise of that current is the ring's main low-frequency noise source apart from its own devices. In the first ring, 98 % of that current was the bias block's 10 µA multiplied by 112 through four unfiltered mirrors. The floor now passes a low-pass filter of about 1.3 kHz at the gate of XNfs (see Ring oscillator, section Floor filter), and the mirrors after it are long devices with large gate areas.

## Method

The figures are .noise runs of the schematic at tt. The deck holds the vco subcircuit up to the ring supply (bias mirrors, floor filter, control stage and tail, with en high), the bias block with its other outputs terminated as in the vco testbench, and a voltage source that holds vtop at its average level in the ring's 800 MHz operating point. The noise is that of the current through that source. The average vtop comes from a transient of the vco testbench's circuit at the band and vctrl that the vco bench chose for 800 MHz (band 13 at 0.803 V for the first ring, band 10 at 0.867 V for this one with the constant-gm reference and 0.821 V with the bandgap reference). Each ring was run with both forms of the bias block, so that the effect of the ring can be told from that of the reference. The first ring's bandgap row used the first version of that reference, before its resistor ratio stage, and this ring's bandgap row the version with it (the first version gave 226, 78.5 and 50.7 pA/√Hz with this ring). These are scratch decks, not part of the repository.

## Results

Current noise into vtop, in pA/√Hz:

| Ring | Bias block | Frequency (MHz) | vtop (V) | 10 kHz | 100 kHz | 1 MHz |
|---|---|---|---|---|---|---|
| first ring | constant-gm | 797.2 | 1.367 | 2402 | 1033 | 629 |
| first ring | bandgap | 795.3 | 1.366 | 1906 | 878 | 509 |
| this ring | constant-gm | 801.1 | 1.304 | 257 | 78.8 | 50.7 |
| this ring | bandgap | 799.5 | 1.304 | 229 | 78.8 | 50.8 |

With the same reference, the ring supply noise is 19 to 22 dB lower than in the first ring, and above a few tens of kilohertz it no longer depends on the reference. The first ring's 1.03 nA/√Hz at 100 kHz agrees with the figure of the review of the first loop.

What remains with this ring, from the same run with the first version of the bandgap reference:

| Source | 10 kHz | 100 kHz | 1 MHz |
|---|---|---|---|
| XPtd | 52 % | 61 % | 57 % |
| XNfs | 16 % | 30 % | 35 % |
| XPtail | 7 % | 9 % | 9 % |
| bias block (through the filter) | 19 % | under 1 % | under 1 % |

The shares are of the noise power. XPtd and XNfs are multiplied by the tail ratio of 7. A longer XPtd would lower them further, but XPtail must then grow with it, and the ptail node would settle more slowly (see Slow settling of the tail mirror).

Any jitter or phase-noise figure drawn from these numbers is an estimate from simulated sensitivities and device noise. The ring's own devices are not in these figures.
