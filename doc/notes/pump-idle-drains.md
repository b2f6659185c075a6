# Pump drains at the switch edges

## Failure

The charge of a short pump pulse grew faster than its width. The chord slope, (Q(e) − Q(0))/e for a phase error e, fell from 1.30 times (code + 1) × 10 µA at 25 ps to 1.05 times at 1 ns on the up side at ss_hot (code 9, out at 0.9 V), and the code 15 steps bent more. At the spe bench's operating point the idle drains sat well away from dump (psrc at 1.24 to 1.37 V and nsrc at 0.69 to 0.77 V, with dump at 0.90 V), which first pointed at the idle steering.

## Cause

The offset of the idle drains is not the error by itself. Each output switch carries the whole source current with its gate at a rail, and a PMOS switch whose gate is at 0 V needs psrc near 1.2 V to pass 110 µA (1.19 V with out at 0.5 V, 1.46 V with out at 1.3 V, tt). The out switch and the dump switch are the same device, so psrc sits at the same level whichever way it is steered, as long as dump follows out.

The error came from the edges. The detector's complementary outputs cross at mid-rail, but a PMOS switch conducts only while its gate is below about 0.55 V and an NMOS switch only above about 1.2 V. For roughly half of each 100 ps edge both switches of a pair were off, the source charged its own drain, and psrc stepped up by 43 mV and nsrc down by 68 mV at tt. psrc and nsrc carry the drains of every enabled leg through the legs' steering switches, which are in triode, so they relax through the output switch over about 0.4 ns. While the out switch stays on, that charge goes to out, and after it turns off, to dump. A pulse of Tr + e (Tr the detector's reset width, 249 to 420 ps over the corners) therefore took more of the step's charge for larger e, until e reached about 1 ns.

## Fix

Each pump switch gate now has its own inverter in `dac_array`, skewed so that a PMOS gate falls fast and rises slowly and an NMOS gate rises fast and falls slowly. The switch that takes a source's current turns on before the other turns off, so psrc and nsrc never float at an edge. With the first sizing of the inverters, the step on psrc at the start of an up pulse fell from 43 mV to 6 mV at tt, in a scratch testbench (not part of the repository) that drives the detector from kit buffers without the delay line and holds the window off. The slow edges widen both pulses, and the down out gate falls through a 0.6 µm device so that the two widen by about the same amount and the pump's charge at zero error stays within a few femtocoulombs of zero.

These were tried first and did not help enough:

| Change | Result (code 9, schematic) |
|---|---|
| Pass gates for all four switches, 4 µm PMOS with 2 µm low-Vt NMOS | In the scratch testbench at tt, psrc at 0.56 V with out at 0.5 V, but with out at 0.9 V the chord still fell from 1.30 at 20 ps to 1.15 at 1 ns, because a pass gate is off for longer at each edge |
| Output switches twice as wide | In the scratch testbench at tt, no change in the bend, because a wider switch injects a larger step |
| Skewed inverters with their weak devices at 0.15 µm length | good at tt, but in the pumpdac bench at ss_hot the up chords still fell from 1.14 at 20 ps to 1.03 at 1 ns, because the PMOS threshold rises there and the gap reopened, so the weak devices of the dump gates were lengthened to 0.3 µm |

## Results

The figures come from the schematic in the pumpdac bench (see the note on the pulsed pump and DAC bench), `signoff sim signoff/pll.toml pumpdac --corner CORNER`, before and after the change, on the same code 9 steps. Each entry is the chord slope over (code + 1) × 10 µA at the nominal errors of +20, +100, +300 and +1000 ps, then −20, −100, −300 and −1000 ps, with out at 0.9 V.

| Corner | Version | Up side | Down side |
|---|---|---|---|
| tt | before | 1.272, 1.177, 1.147, 1.115 | 1.289, 1.222, 1.159, 1.120 |
| tt | after | 1.085, 1.059, 1.066, 1.081 | 1.197, 1.154, 1.116, 1.106 |
| ss_hot | before | 1.295, 1.169, 1.085, 1.045 | 0.905, 1.077, 1.065, 1.037 |
| ss_hot | after | 1.181, 1.026, 0.998, 1.004 | 1.123, 1.077, 1.036, 1.027 |
| ff_cold | before | 1.386, 1.263, 1.215, 1.180 | 1.306, 1.250, 1.205, 1.182 |
| ff_cold | after | 1.215, 1.150, 1.143, 1.148 | 1.230, 1.198, 1.181, 1.174 |

From 100 ps to 1 ns the chords now hold within 5 % of each other at every corner, level and code, against up to 12 % before. Within about 20 ps of zero a step of up to about 1 fC remains when the up and down edges come close together, which puts the 20 ps chords between 35 % below (ss_hot, code 15, out at 1.3 V) and 18 % above the fitted slope, so linearity within a few percent from 20 ps is not met. The pumpdac bench prints the worst chord of each code and level as `linearity_cN_vX_pct`.

The change also parted the up and down slopes. They agreed within 1.5 % before at every corner and level, and now the up slope is lower than the down slope by up to 3.6 % at code 9 and 5.0 % at code 15, with out at 0.5 V. That difference sets most of the residual after cancellation (see the note on the pulsed pump and DAC bench). The first sizing of the inverters kept the slopes within 2.8 % and gave a lower residual in the same bench (1.7 fC rms at tt and 1.5 fC at ss_hot, against 2.4 and 2.2 fC now), but left the bend at ss_hot given in the table of attempts.

The static phase error row still holds. The spe bench of that time (`signoff sim signoff/pll.toml spe --corner CORNER`, 16 samples, schematic, one transient for both pump codes) gave a worst magnitude of 139.0 ps at tt, 138.8 ps at ss_hot and 138.3 ps at ff_cold, all from sample 3, against the limit of 200 ps. The samples are not the draws behind the earlier figures, because the window gate added devices to the array and so moved every later device's draw.

## Dense sweep

The pumpdac bench later swept the error every 10 ps within ±100 ps and out to ±1 ns (see the note Pulsed charge through zero error). On that sweep the charge lies within 1.9 fC of two straight lines through its zero-error charge at every corner, level and code, and the chords from 100 ps to 1 ns hold within 6.2 % at tt, 8.3 % at ss_hot and 4.9 % at ff_cold, the widest with out at 1.3 V. The up slope is still 3.4 to 5.3 % below the down slope with out at 0.5 V. The step of about 1 fC within 20 ps of zero is as large as the deck's own error at `reltol=1e-4`. Reruns of the steps near zero at `reltol=1e-5` (pump code 15, tt with out at 0.9 V and ss_hot with out at 1.3 V) run straight through zero, with local slopes within 6 % of each other from −10 to +10 ps. The deck therefore does not show whether a step of that size remains, and the pending row stays open until a run at the tighter tolerance covers every corner and level.
