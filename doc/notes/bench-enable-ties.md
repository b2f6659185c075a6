# Bias left off by a shared tie cell

## Failure

At ff with 1.71 V and 125 °C (ff_cold's process moved to ss_hot's supply and temperature, res and cap low) the refdelay bench printed no delay and no centre error. The line never fired, because the bias block stayed off. The operating point had the bench's one high tie cell, which drove the bias enable, the pump's enable, wen and the sixteen enabled units of the DAC, at 0.836 V, and the transient kept it there. Started with that net at vdd, the same deck gave a window of 4.41 ns.

## Cause

In each DAC unit the enable passes through a pass gate controlled by wen and its inverse, and a pull-down on the inverse holds the unit's side low while wen is low. With wen and the unit enables on one net, a net between the rails turns on both the pass gates and the pull-downs, so every unit draws current from that net to ground, and more of it the lower the net sits. At this crossing the load and the tie cell (a `buf_2` with its input at vdd) met at 0.836 V with 204 µA through the cell, a second stable point beside the one at vdd, and the operating point landed there. The inverse of wen sat at 1.40 V, and the bias block's own enable inverter gave 1.23 V, so the bias stayed off.

In the analog top the bias enable, wen and each unit enable have drivers of their own, so the loop cannot meet this.

## Fix

Every deck of these benches now gives the bias enable a tie cell of its own, and wen one of its own where the unit enables sit on a tie cell, and starts those tie outputs at their logic levels with `.nodeset`.

| Deck | Change |
|---|---|
| `benches/refdelay.sp` | tie cells for bias_en and wen, nodesets on bias_en, wen, on and off |
| `benches/loop_noise.sp` | the same |
| `benches/refspur.sp` and the load deck of the refspur bench | bias_en and wen get their own tie cells and nodesets, which the bench writes with the pump side's instance. Nodesets on the other tie outputs made gmin stepping fail and restart in the load deck, so they are left out there. |
| `benches/loop_transistor.sp`, `benches/loop_settling.sp` | a tie cell for bias_en with a nodeset on it; wen and the units come from their own buffers there |

## Results

With the fix the refdelay bench gives a window of 4.41 ns, a delay of 2.32 ns and a centre error of +0.10 ns at that crossing (`signoff sim signoff/pll.toml refdelay --corner ff_cold --at temp=125 --at vdd=1.71`, schematic), as the deck did when started by hand with the net at vdd. The operating point has bias_en, wen and on at 1.71 V. The figures at tt and the other crossings are in the note Reference delay line. At tt the loop_noise deck gives the same currents to six digits before and after the change (the deck run on its own at tt, schematic). The refspur bench at tt, ss_hot and ff_cold and the loop bench at tt ran with the new tie cells, with the figures in the notes Reference spur bench and the closed-loop bench guide.
