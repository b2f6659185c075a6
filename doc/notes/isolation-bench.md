# Isolation-switch bench

The isolation bench (`benches/isolation.sp`, bench `isolation` of `signoff/pll.toml`) holds the whole analog top (`pll_analog`) in standby and measures how far C1, out and vctrl move in 100 µs. It then runs the standby sequencer's entry and wake on the same circuit and measures where C1 and vctrl stand when the ring is released. The relock row is to take its droop from this bench at 125 °C, so you run it at each corner moved to that temperature:

```
signoff sim signoff/pll.toml isolation --corner ss_hot --at temp=125
```

A corner costs 84 to 95 s of CPU. No row reads the bench's figures directly, so CI does not run it.

## Standby state

The inputs are driven as the logic drives them in standby (see the note Standby sequencer), each net from its own kit gate.

| Input | Level | Driver |
|---|---|---|
| bias_en | high | tie cell of its own, as in the analog top |
| pump_en | low, stepped in the sequence run | kit buffer |
| vco_en, rstb | low | kit buffer each |
| clear | high, so up and dn stay low | kit buffer |
| wen | low, the window gated | kit buffer |
| iso, isob | high and low, stepped in the sequence run | kit buffer and kit inverter |
| preset | low | kit buffer |
| buf_en | high, as in the loop decks | kit buffer |
| band, ratio, pump code, unit enables | band 8, ratio 10, code 9 (N = 10), units 0 to 15 on | kit buffer each |
| ref_in | low | 50 Ω and a kit buffer |

Two things differ from the product. The reference is held low, because in standby its edges reach only the cleared detector and the gated window, and 5000 cycles of the delay line would cost far more than the hold. The ring is stopped from the start, one entry step early. Its control stage keeps its bias when it stops, so it loads vctrl alike either way.

## Runs

Each level of 0.5, 0.9 and 1.3 V gets two transients, each from its own operating point with C1, the switch node beside it, out and vctrl at the level.

| Run | Start | Steps | Figures |
|---|---|---|---|
| hold | standby, pump stopped and C1 isolated | none for 100 µs | droop |
| sequence | locked, pump running and C1 connected, detector cleared and window gated | C1 isolated at 20 ns and the pump stopped at 40 ns (entry steps 2 and 3), the pump restarted 100 µs later, C1 reconnected 160 ns after that, release 80 ns after that (wake steps 1 to 3 with PUMP_CYCLES = 8 and CONNECT_CYCLES = 4) | entry and wake |

| Figure | Run | Meaning |
|---|---|---|
| `droop_c1_L_mv` | hold | C1's top node after 100 µs less its start, for L = `0p5`, `0p9`, `1p3` |
| `droop_out_L_mv`, `droop_vctrl_L_mv` | hold | the same for out and vctrl |
| `droop_c1_mv`, `droop_out_mv` | hold | the largest magnitude over the three levels |
| `entry_out_L_mv`, `entry_c1_L_mv` | sequence | out and C1 1 µs after the pump stops, less the locked level |
| `wake_c1_L_mv`, `wake_vctrl_L_mv` | sequence | C1 and vctrl at the release, less the locked level |
| `wake_dump_L_mv` | sequence | dump less vctrl at the release |
| `pump_restart_L_ns` | sequence | time from the pump's restart until dump is within 10 mV of vctrl |

The deck runs with a 500 ns step limit and reltol 1e-4, and a hold takes about 280 time points. A copy of the deck at ss_hot with a 20 ns limit gave the same droops within 0.001 mV and the same wake figures within 0.01 mV. The wake figures move by up to 0.05 mV when the time steps change, so read them to 0.1 mV.

## Results

Schematic figures at 125 °C, each corner from `signoff sim signoff/pll.toml isolation --corner CORNER --at temp=125`. The CPU of the whole command was 84 s at tt, 95 s at ss_hot and 94 s at ff_cold.

| Corner at 125 °C | Level (V) | C1 droop (mV) | out droop (mV) | vctrl droop (mV) |
|---|---|---|---|---|
| tt, 1.8 V | 0.5 | −0.238 | −5.80 | −5.80 |
| | 0.9 | −0.239 | −5.99 | −5.99 |
| | 1.3 | −0.240 | −6.16 | −6.16 |
| ss, 1.71 V | 0.5 | −0.213 | −5.20 | −5.20 |
| | 0.9 | −0.214 | −5.37 | −5.37 |
| | 1.3 | −0.215 | −5.50 | −5.50 |
| ff, 1.89 V | 0.5 | −0.268 | −6.52 | −6.52 |
| | 0.9 | −0.269 | −6.74 | −6.74 |
| | 1.3 | −0.271 | −6.93 | −6.93 |

C1 droops through the isolation switch's own junctions on its C1 side. The NMOS drain leaks about 0.32 nA to the substrate and the PMOS drain about 0.14 nA from its well into C1, so about 0.19 nA leaves C1 at every level and process. Neither channel conducts, because both sides of the switch start at the same level and both gates sit at least 0.4 V on the off side of their sources. out droops through the junctions of the drains on out and on the switch side of R1, about 0.5 nA in all. The channels of the unit switches and the pump's switches carry almost nothing, because the dump hold amplifier keeps dump, and with it the idle units' sources, nsrc and psrc, within a few millivolts of vctrl through standby (see the note Out droop in standby). vctrl follows out through R3, because nothing else on vctrl conducts.

## What a wake sees

When C1 is reconnected, the charge on C2 and C3 shares with C1, and the common level moves by (C1 ΔV_C1 + (C2 + C3) ΔV_out) / (C1 + C2 + C3). With the capacitances of the note Loop filter (section Results) the droops alone move it by −0.79 to −0.83 mV at tt, −0.71 to −0.74 mV at ss_hot and −0.89 to −0.93 mV at ff_cold. C1's own droop contributes −0.19 to −0.24 mV of that. At 150 to 215 MHz/V, 100 ppm of 500 MHz is about 0.3 mV, so even the smallest of these is more than twice that.

The sequence run adds three effects that the droops leave out.

- The pump's replica servo has its input device, a 20/0.5 µm low-Vt NMOS, gated on vctrl. Its channel charge returns to vctrl when the pump stops and is drawn from it again when the pump restarts, and while C1 is isolated it lands on C2 and C3 alone. The dump hold amplifier has the same input device, but it keeps running through standby, so its charge stays put. Before the dump hold ran through standby, a copy of the deck at ss_hot and 0.9 V showed out rising by 2.0 mV at the stop and falling by 2.3 mV at the restart, and neither step remained with both amplifiers' gates tied to a fixed 0.9 V instead of vctrl.
- The isolation switch releases its channel charge when it opens and takes it back from C1 and out together when it closes. Its PMOS carries most of the charge at high levels and its NMOS at low levels, so `entry_c1` goes from −0.27 mV at 0.5 V to +2.2 to +3.3 mV at 1.3 V.
- The reconnection is not complete at the release. The time constant R1 C1 (C2 + C3) / (C1 + C2 + C3) is about 50 ns at tt, 65 ns at ss_hot and 42 ns at ff_cold, against 80 ns from the reconnection to the release, so 15 to 30 % of the difference between out and C1 is still on vctrl.

| Corner at 125 °C | Level (V) | entry out (mV) | entry C1 (mV) | wake C1 (mV) | wake vctrl (mV) | dump less vctrl at release (mV) | pump restart (ns) |
|---|---|---|---|---|---|---|---|
| tt | 0.5 | +0.4 | −0.28 | −0.7 | −2.3 | −0.7 | 114 |
| | 0.9 | +2.8 | +0.89 | −0.7 | −1.7 | −1.2 | 92 |
| | 1.3 | +2.9 | +2.68 | −0.7 | −1.8 | −2.8 | 93 |
| ss_hot | 0.5 | +0.3 | −0.27 | −0.5 | −2.5 | −1.7 | 127 |
| | 0.9 | +2.4 | +0.59 | −0.6 | −1.9 | −2.4 | 91 |
| | 1.3 | +2.5 | +2.16 | −0.6 | −1.9 | −0.2 | 112 |
| ff_cold | 0.5 | +1.2 | −0.27 | −0.8 | −1.8 | −0.1 | 100 |
| | 0.9 | +3.3 | +1.29 | −0.9 | −1.7 | −0.7 | 87 |
| | 1.3 | +3.4 | +3.33 | −0.9 | −1.7 | −1.6 | 80 |

These are schematic figures from the same runs as the droops. At the release vctrl stands 1.7 to 2.5 mV below the locked level, 6 to 8 times the 0.3 mV of 100 ppm, which at the vco bench's gains puts the ring about 0.3 to 0.4 MHz low. Before dump was held through standby, the same runs gave 3 to 43 mV. The pump has restarted 80 to 127 ns after pump_en rises, well before the release (see the note Pump restart after standby).

The droop figures are leakage alone. A relock model that applies them to C1 and to C2 and C3 and then reconnects C1 through R1 itself reproduces the share, but not the switch and servo charges. The wake figures are the schematic's answer to compare it with.
