# Isolation-switch bench

The isolation bench (`benches/isolation.sp`, bench `isolation` of `signoff/pll.toml`) holds the whole analog top (`pll_analog`) in standby and measures how far C1, out and vctrl move in 100 µs. It then runs the standby sequencer's entry and wake on the same circuit and measures where C1 and vctrl stand when the ring is released. The relock row is to take its droop from this bench at 125 °C, so you run it at each corner moved to that temperature:

```
signoff sim signoff/pll.toml isolation --corner ss_hot --at temp=125
```

A corner costs 84 to 99 s of CPU. No row reads the bench's figures directly, so CI does not run it.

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

The deck runs with a 500 ns step limit and reltol 1e-4, and a hold takes about 275 time points. A copy of the deck at ss_hot with a 20 ns limit gave the same droops within 0.001 mV and the same wake figures within 0.01 mV. The wake figures move by up to 0.05 mV when the time steps change, so read them to 0.1 mV.

## Results

Schematic figures at 125 °C, each corner from `signoff sim signoff/pll.toml isolation --corner CORNER --at temp=125`. The CPU of the whole command was 84 s at tt, 84 s at ss_hot and 99 s at ff_cold.

| Corner at 125 °C | Level (V) | C1 droop (mV) | out droop (mV) | vctrl droop (mV) |
|---|---|---|---|---|
| tt, 1.8 V | 0.5 | −0.238 | −24.6 | −24.6 |
| | 0.9 | −0.239 | −33.9 | −33.9 |
| | 1.3 | −0.242 | −46.4 | −46.4 |
| ss, 1.71 V | 0.5 | −0.213 | −8.8 | −8.8 |
| | 0.9 | −0.214 | −10.7 | −10.7 |
| | 1.3 | −0.216 | −13.0 | −13.0 |
| ff, 1.89 V | 0.5 | −0.269 | −91.0 | −91.0 |
| | 0.9 | −0.269 | −132.3 | −132.3 |
| | 1.3 | −0.277 | −190.9 | −190.9 |

C1 droops through the isolation switch's own junctions on its C1 side. The NMOS drain leaks about 0.32 nA to the substrate and the PMOS drain about 0.14 nA from its well into C1, so about 0.19 nA leaves C1 at every level and process. Neither channel conducts, because both sides of the switch start at the same level and both gates sit at least 0.4 V on the off side of their sources. out droops much faster, mainly through the subthreshold current of the low-Vt unit switches and the pump's down switch, whose sources fall to ground in standby (see the note Out droop in standby). vctrl follows out through R3, because nothing else on vctrl conducts.

## What a wake sees

When C1 is reconnected, the charge on C2 and C3 shares with C1, and the common level moves by (C1 ΔV_C1 + (C2 + C3) ΔV_out) / (C1 + C2 + C3). With the capacitances of the note Loop filter (section Results) the droops alone move it by −2.7 to −4.8 mV at tt, −1.1 to −1.5 mV at ss_hot and −9.3 to −19.2 mV at ff_cold. C1's own droop contributes −0.19 to −0.25 mV of that. At 150 to 215 MHz/V, 100 ppm of 500 MHz is about 0.3 mV, so even the smallest of these is more than three times that.

The sequence run adds three effects that the droops leave out.

- The pump's two servo amplifiers (the replica servo and the dump hold) have their input devices, 20/0.5 µm low-Vt NMOS, gated on vctrl. Their channel charge returns to vctrl when the pump stops and is drawn from it again when the pump restarts, and while C1 is isolated it lands on C2 and C3 alone. In a copy of the deck at ss_hot and 0.9 V, out rose by 2.0 mV at the stop and fell by 2.3 mV at the restart, and neither step remained with those two gates tied to a fixed 0.9 V instead of vctrl.
- The isolation switch releases its channel charge when it opens and takes it back from C1 and out together when it closes. Its PMOS carries most of the charge at high levels and its NMOS at low levels, so `entry_c1` goes from −0.27 mV at 0.5 V to +2.2 to +3.3 mV at 1.3 V.
- The reconnection is not complete at the release. The time constant R1 C1 (C2 + C3) / (C1 + C2 + C3) is about 50 ns at tt, 65 ns at ss_hot and 42 ns at ff_cold, against 80 ns from the reconnection to the release, so 15 to 30 % of the difference between out and C1 is still on vctrl.

| Corner at 125 °C | Level (V) | entry out (mV) | entry C1 (mV) | wake C1 (mV) | wake vctrl (mV) | dump less vctrl at release (mV) | pump restart (ns) |
|---|---|---|---|---|---|---|---|
| tt | 0.5 | +1.2 | −0.28 | −1.6 | −6.7 | −385 | 449 |
| | 0.9 | +3.7 | +0.89 | −2.2 | −8.0 | −717 | 478 |
| | 1.3 | +3.8 | +2.68 | −2.9 | −10.8 | −1099 | 571 |
| ss_hot | 0.5 | +1.1 | −0.27 | −0.7 | −3.2 | −428 | 577 |
| | 0.9 | +3.2 | +0.59 | −0.8 | −3.1 | −801 | 581 |
| | 1.3 | +3.3 | +2.16 | −0.9 | −3.6 | −1191 | 695 |
| ff_cold | 0.5 | +1.9 | −0.27 | −7.3 | −20.8 | −313 | 375 |
| | 0.9 | +4.1 | +1.29 | −10.5 | −29.8 | −492 | 387 |
| | 1.3 | +4.0 | +3.33 | −15.0 | −43.0 | −848 | 464 |

These are schematic figures from the same runs as the droops. At the release vctrl stands 3 to 43 mV below the locked level, 10 to 140 times the 0.3 mV of 100 ppm, which at the vco bench's gains puts the ring about 0.5 MHz (ss_hot) to 9 MHz (ff_cold) low. The pump's restart is not finished at the release at any corner or level (see the note Pump restart after standby).

The droop figures are leakage alone. A relock model that applies them to C1 and to C2 and C3 and then reconnects C1 through R1 itself reproduces the share, but not the switch and servo charges or the pump's slow restart. The wake figures are the schematic's answer to compare it with.
