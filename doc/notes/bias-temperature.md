# Bias current over temperature

This is still open. The constant-gm current rises with temperature because the mobility falls, and the high-resistance poly adds a small positive temperature coefficient of its own. At the three corners of the specification the process and temperature shifts partly cancel (ss is hot, ff is cold), so the output stays within -1 % and +7 % of 10 µA. At the crossings they add up:

| Condition | Output current (µA) | Change from tt |
|---|---|---|
| ss, 1.71 V, -40 °C | 7.05 | -30 % |
| ff, 1.71 V, 125 °C | 14.60 | +46 % |

Both are outside the ±25 % given to the consumers. The reference delay line follows the current, so its window also misses at the crossings (see refdelay-design.md).

A diffusion resistor in series with the poly resistor was tried to flatten the current. With most of the resistance in n+ diffusion the tt current moved from -17 % and +24 % to -11 % and +14 % between -40 °C and 125 °C, which is not enough to bring the crossings inside ±25 %, so the block keeps the poly resistor alone. You should treat the crossing figures above as unmet until the reference is changed.
