# Relock after standby

## Result

model_relock meets the relock row at every corner at 125 °C. The worst of the four entries reaches 100 ppm 1.408 µs after the wake's register write at tt, 1.407 µs at ss_hot and 1.448 µs at ff_cold, against 1.5 µs (`signoff sim signoff/pll.toml model_relock --corner CORNER --at temp=125` of the tree that brought the detector's outputs out of the analog top, model with the blocks fitted from the schematic, the dump node held through standby). The table gives each entry's time in µs from those runs.

| Corner at 125 °C | largest \|Δφ\| | Δφ near 0 | remainder near +0.5 | remainder near −0.5 |
|---|---|---|---|---|
| tt | 1.388 | 1.408 | 1.328 | 1.288 |
| ss_hot | 1.408 | 1.308 | 1.308 | 1.288 |
| ff_cold | 1.448 | 1.428 | 1.368 | 1.388 |

Before, with up, dn and win reaching the model's logic with no delay, the same bench gave 1.368, 1.648 and 1.448 µs, and the entry near +0.5 missed the row at ss_hot.

## Margin

The figure is the time of the last fitted frequency more than 100 ppm off. After the kick below, the tail carries a wobble of a few tens of ppm with a period near 1 µs and stays within a few tens of ppm of the limit for up to 1.5 µs after the wake, so differences of 20 ppm in the tail decide the figure. Delaying up, dn and win by the kit buffers moved no entry and changed the kick by under 3 % (+1919 against +1938 ppm 0.55 µs after the ss_hot entry near +0.5), and still took that entry from 1.648 to 1.308 µs. The same buffers modelled as ideal lines, which change the run's time steps, gave 1.588, 1.368 and 1.788 µs, and a version with a kit buffer on clk_ref as well gave 1.49 and 2.93 µs for one entry in two runs of one deck whose delay differed by 0.05 ps. The row holds with under 0.1 µs to spare, and any change to the model can move the figure by a few tenths of a µs either way.

## Cause

Every wake, whatever the kept phase, starts with the same frequency kick: about +1900 ppm some 0.3 µs after the ring's release, an undershoot to −150 to −200 ppm about 0.5 µs later, and a tail that decays with the loop's slow pole. The ring starts a quarter of its period (about 0.5 ns at N.f = 10.02) after its release, so the first compared divider edge comes that much late. The pump's up pulse then puts about 50 fC on C2, which moves vctrl by about 6 mV and the ring by about 1 MHz. The droop itself is much smaller now (the level after the reconnection moves by 0.7 to 0.9 mV), so the kick and the loop's settling from it set the relock time.

## Fix

Not built. The kept remainder is already taken out of the code at wake and restored slowly, so the ring's start-up delay, as a fraction of the VCO period, could be taken out in the same way, and the first comparison would then carry only the delay's spread over corners. That needs the start-up delay of the transistor ring after its release, which no bench measures yet. A wider loop at N = 10 would shorten the tail, but no filter sized for 2.5 MHz does that within the peaking row (note Filter zero for word steps at N = 10).
