# Pump code step

## Failure

A change of the pump code disturbed the pump's shared bias for tens of nanoseconds. On a step from code 0 to 15 at tt the up sources' servoed gate (vbp) went from 1.19 V to 1.72 V and took 47 ns to come back within 5 mV, and the sink reference (nref) fell from 0.67 V to 0.37 V and took 65 ns. The closed-loop bench met the same step at the start of every run, and every word step across an integer meets a smaller one (code 14 to 15 moves one leg of two fingers).

## Cause

Each leg of fingers was switched at its gate. An idle source leg had its gate pulled to vdd and an idle sink leg to vss, so turning legs on connected their whole gate capacitance, charged to the rail, to vbp or nref. The replica amplifier and the nref diode then had to recharge it. At code 15 the switched legs hold 30 of the 32 fingers on each side, which is about 2 pF of gate on each node.

## Fix

Every leg now keeps its gate on vbp or nref and is steered at its drain, to psrc or nsrc while its bit is set and to dump otherwise, as the pump's own output switches steer the whole current. The switches are minimum-length devices, one finger of switch (PMOS w = 1 µm, low-Vt NMOS w = 0.5 µm) for each finger of leg, so every finger sees the same drop, and the replica and the base leg carry the same switches. The idle up and down legs of one bit cancel at dump, so the dump amplifier sees no new load. The extra supply current at codes below 15 is the idle legs' current, which is zero at the 800 MHz code.

## Results

A scratch testbench (not part of the repository) drives cp_bias and the DAC array's switches at tt with out and vctrl held at 0.9 V and ib at 10 µA, steps the code from 0 to 15 through a kit buffer at 20 ns, and then pulses up alone and dn alone for 50 ns each. The figures come from the schematic.

| Quantity | Gate-switched legs | Drain-steered legs |
|---|---|---|
| vbp before the step | 1.191 V | 1.190 V |
| Largest excursion of vbp after the step | +533 mV | −3.3 mV |
| vbp within 5 mV of its final value after | 47 ns | 7 ns |
| Largest excursion of nref after the step | −300 mV | −5.3 mV |
| nref within 5 mV of its final value after | 65 ns | 1 ns |

The up and down currents of the new pump over the control window are in the pump's design note.
