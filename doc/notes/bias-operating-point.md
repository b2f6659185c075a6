# Bias operating point with the ratio diode off

## Symptom

In the oscillator testbench at ss_hot with res and cap low (ss, 1.71 V, 125 °C), the DC operating point put 20.5 µA on ib_vco, about twice the 10.76 µA that the bias bench gave after its supply ramp at the same condition. The ring itself ran normally from a fixed 10.76 µA sink. Every other corner and crossing was correct.

## Cause

The false state is in the resistor ratio stage, not in the core. A lone copy of the block with the oscillator's loads, solved at full supply, gives the following at that condition (schematic, scratch operating-point deck):

| Node or device | Intended state | False state |
|---|---|---|
| sx (source of XM1, top of XRX) | 0.41 V | 1.5 MV |
| nd (gate of XM1 and XM2) | 1.17 V | 1.71 V (vdd) |
| XM1 drain current | 12.0 µA | 2.3 nA |
| XRX current | 12.0 µA | -2.13 mA |
| XM1 substrate current | 0 | 2.13 mA |
| ib_vco | 10.76 µA | 20.49 µA |

The core (vbn, vbp, ea, eb) and the kick node are the same in both states.

The body of the kit's `res_xhigh_po` is a resistor whose value is multiplied by 1.12 - 0.12 · sqrt(1 + (k · V)²), with V the voltage across the body and k set by the geometry. For XRX (w = 0.35 µm, l = 5.5 µm) the factor reaches zero at about 80 V and is negative beyond, so far above the supply the resistor passes an almost constant current of about 2 mA in the wrong direction. With sx at 1.5 MV, XM1 runs in reverse and its impact-ionization current in the BSIM4 model carries exactly that current into the substrate. XM1 then conducts no channel current, nothing pulls nd down from vdd, and XM2 is driven with its gate at vdd, so it sinks (vdd - Vgs) / XRD, about twice the intended current. Both the negative resistance and the substrate current are model artifacts at megavolts, but ngspice's Newton iteration from an all-zero start can reach that point when the supply is at its full value. The ramp does not reach it, because the supply rises from 0 V and sx follows it continuously.

Whether Newton reaches the false state depends on everything else in the circuit. In the bias bench with its other two copies, and in the analog top with every block, the unchanged block lands on the intended state. A lone copy with the oscillator's loads, and the oscillator testbench, land on the false one.

The other xhigh poly resistors of the block are safe. XRA and XRB end on the emitters of the PNPs, which clamp ea and eb. The mid-rail divider XR2 and XR3 ends on vdd and on the drain of XD5, which is on whenever the block is enabled.

## Fix

XDX, a p+ diffusion to n-well diode (`diode_pd2nw_05v5`, 0.5 µm², 3 µm perimeter), is placed from sx to vdd. In operation it is reverse biased by 1.3 to 1.6 V and carries 1.3 pA at the cold conditions and 150 pA at 125 °C (operating point of the schematic). The output currents after the ramp move by at most 0.2 % (10.54 to 10.52 µA at ff_cold, which is more than the diode's own 1.6 pA there explains and was not traced further). sx can no longer rise more than a diode drop above vdd, far below the 80 V where XRX turns negative.

## Check

The testbench `benches/bias_op.sp` (bench `bias_op`) holds one copy of the block alone on a supply that is at its full value from time 0, with en from a kit buffer tied high and the oscillator's own diode on ib_vco, and prints op_ib_cp_ua to op_ib_buf_ua and op_supply_ua from its operating point. The copy is kept alone in its deck because a plain operating point of a deck with other copies does not show the fault (see *Bias generator*, Testbench).

Figures of the bias bench on the schematic, run with `signoff sim` in a scratch configuration with its own corners:

| Condition | Block | op_ib_vco_ua | ib_vco_ua after the ramp |
|---|---|---|---|
| ss_hot with res and cap low | before the fix | 20.49 | 10.76 |
| ss_hot with res and cap low | with XDX | 10.76 | 10.76 |

With XDX the operating point agrees with the ramped current to within 0.1 % at all seven conditions of the specification (see *Bias generator*, Results). Scratch operating-point decks on the schematic gave the intended state at the same seven conditions for a lone copy with either set of loads, under ngspice's direct Newton, gmin stepping, source stepping, KLU, reltol = 1e-4 and gmin = 1e-10, and for the oscillator testbench and the analog top with every block. Note that forced source stepping from a node set of sx at 5 V or more fails to converge at ff_cold with res and cap high, which stops a run with an error rather than giving a wrong state.
