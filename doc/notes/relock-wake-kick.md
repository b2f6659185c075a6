# Relock after standby

## Symptom

model_relock misses the relock row at ss_hot and 125 °C: the entry with the kept remainder near +0.5 reaches 100 ppm 1.648 µs after the wake's register write, against 1.5 µs (`signoff sim signoff/pll.toml model_relock --corner ss_hot --at temp=125`, model with the blocks fitted from the schematic, the dump node held through standby). tt gives 1.368 µs and ff_cold 1.448 µs, each the worst of the four entries. The table gives each entry's time in µs, from `signoff sim` runs of model_relock at 125 °C (tt and ff_cold before the record was put on a 0.25 ns grid, ss_hot after).

| Corner at 125 °C | largest \|Δφ\| | Δφ near 0 | remainder near +0.5 | remainder near −0.5 |
|---|---|---|---|---|
| tt | 1.368 | 1.368 | 1.328 | 1.288 |
| ss_hot | 1.368 | 1.248 | 1.648 | 1.308 |
| ff_cold | 1.448 | 1.428 | 1.308 | 1.388 |

The ss_hot entries were also run on the pump before the dump node was held in standby, with its larger droop and with the same model's instant restart: 1.388, 1.328, 1.248 and 1.228 µs. The figure is the time of the last fitted frequency more than 100 ppm off, and in both runs the fitted error of the +0.5 entry passes within 40 ppm of the limit between 1.4 and 1.7 µs, so a few tens of ppm decide it.

## Cause

Every wake, whatever the kept phase, starts with the same frequency kick: about +1900 ppm some 0.3 µs after the ring's release, an undershoot to −150 to −200 ppm about 0.5 µs later, and a tail that decays with the loop's slow pole. The ring starts a quarter of its period (about 0.5 ns at N.f = 10.02) after its release, so the first compared divider edge comes that much late. The pump's up pulse then puts about 50 fC on C2, which moves vctrl by about 6 mV and the ring by about 1 MHz. The droop itself is much smaller now (the level after the reconnection moves by 0.7 to 0.9 mV), so the kick and the loop's settling from it set the relock time.

## Fix

Not built. The kept remainder is already taken out of the code at wake and restored slowly, so the ring's start-up delay, as a fraction of the VCO period, could be taken out in the same way, and the first comparison would then carry only the delay's spread over corners. That needs the start-up delay of the transistor ring after its release, which no bench measures yet. A wider loop at N = 10 would shorten the tail, but no filter sized for 2.5 MHz does that within the peaking row (note Filter zero for word steps at N = 10).
