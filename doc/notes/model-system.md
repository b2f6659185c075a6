# System model

The relock and cold-start rows run on the system model (`model/pll_system.sp`): the behavioural loop blocks of `model/behavioural.sp` around the whole logic, the register block, sequencer, band search, standby sequencer, trim and datapath of `rtl/`, co-simulated in Icarus through `d_cosim`. The loop benches co-simulate the datapath alone, so this is the only run in which the logic's own sequencing closes the loop. `benches/model_system.py` runs it as two command benches, model_relock and model_coldstart, and `fnpll/system.py` fills the deck and reads the run. The logic takes its inputs as the analog top gives them: ref_pfd as clk_ref, and up, dn and win late by the delay of the top's kit buffers, which each bench measures on the pump side at its corner (`benches/logic_ports.sp`; 168 to 265 ps at 125 °C in `signoff sim` of model_relock, schematic).

## Blocks and their fits

Each bench fits the blocks at its own corner before the run.

| Block | Model | Fitted from |
|---|---|---|
| Oscillator | a parabola through each band's points at 0.5, 0.9 and 1.3 V, continued as its tangent outside the window, all 16 bands | the vco bench's deck, every band |
| Pump and DAC | up and down currents at the word's pump code, unit current over the 5 ns window, nominal units | the short pulsed plan on the pump and DAC deck, out held at the word's control voltage |
| Filter | R1 (less the model's 100 Ω isolation switch), C1, C2, R3, C3 | the filter's own AC sweep |
| Droop in standby (relock only) | currents into C1 and into out while C1 is isolated | the isolation deck at the corner's process and supply at 125 °C |

The units are nominal, because neither relock nor the cold start depends on their mismatch. The relock run holds the trim gain at the value that cancels the fitted pump (the trim's own result), and the cold start runs the trim itself from its reset value.

## Harness

`model/system_shell.sv` drives the register port as a host would. For the cold start it writes the word and clears the standby request. For relock it closes the loop with the band and the trim gain given by the overrides, waits 100 cycles after the lock flag, and then enters standby four times, each time for 50 reference cycles followed by 125 cycles to relock:

| Entry | Kept phase error |
|---|---|
| largest \|Δφ\| | the largest magnitude among the next 64 divider edges |
| Δφ near 0 | the smallest magnitude among them |
| remainder near +0.5 | the remainder (Δφ less its nearest whole number) closest to +0.5 |
| remainder near −0.5 | the remainder closest to −0.5 |

The harness steps a copy of the modulator forward to know the phase error that each coming divider edge will leave, and writes the request so that the ring stops after that edge. The stop follows the request's write by 7 divider edges in lock. The bench fails if a kept phase differs from the aimed one or misses its case.

The relock script shortens the bias wait to 16 reference cycles, because the model's bias is ready at once and the wait sets none of its figures. The cold start keeps the logic's 400 cycles, because the filter's preset runs through the bias wait and the first trial of the band search waits for it. The cold start's times are counted from the end of the bias wait.

## Droop

The model's standby lasts 58 reference cycles with C1 isolated, not 100 µs. The isolation deck runs at the corner's process and supply at 125 °C from 0.5, 0.9 and 1.3 V, and the bench interpolates its figures at the locked control voltage. Two currents, into C1 and into out, flow only while iso is high and are sized so that the 58 cycles reach the droops to apply. out takes the deck's droop over 100 µs of hold. C1 takes its own droop plus whatever brings the level shared after the reconnection to the deck's control voltage at the ring's release, because the deck's wake also carries the charges of the switches at entry and wake, which a leakage figure leaves out. The bench checks that every entry isolated C1 for 58 cycles within 2 %. Nothing else happens to the loop in standby, because the ring, pump and DAC are stopped and the detector is cleared.

The model's pump restarts at once. With the dump node held through standby the schematic's pump has restarted 80 to 127 ns after pump_en rises, before the ring's release (note Pump restart after standby), so the two differ only in those first 100 ns.

## Frequency

The oscillator's frequency is read from its own control (fctl, the law's frequency in GHz), which is exactly what the Verilog-A oscillator integrates. Its phase at every reference edge is the integral of fctl, and the frequency at an edge is the slope of a straight line fitted to the phase over the 400 ns centred on it. The 200 ns means of each reference cycle scatter by about 55 ppm rms in lock at N.f = 10.02, because the quantization residual that cancellation leaves moves the phase by several picoseconds from cycle to cycle; the 400 ns fit brings that to about 28 ppm rms.

Relock is the time from the wake's register write to the first fitted frequency after the last one more than 100 ppm from N.f × 50 MHz, up to the next standby request. The loop must hold 100 ppm at the end of that span, or the bench fails. Lock in the cold start is the first fitted frequency after the band search from which every fit holds 100 ppm until the sequencer leaves N.f for the trim's own band search, 64 cycles after it flags lock.

## Run time

The system model costs about 12 to 14 s of CPU for each microsecond of loop with a 25 ps step limit. In the CI run of the commit that listed the relock row as missed at ss_hot, the relock run (about 26 µs) took 316 to 329 s of CPU a corner and the cold start to 20 µs 232 to 275 s; the CPU table of every bench is in the guide Closed-loop bench.

## Results

Every figure is from the system model (model) with the blocks fitted from the schematic at the corner.

| Run | tt | ss_hot | ff_cold |
|---|---|---|---|
| Relock, worst of the four entries at 125 °C (µs, `signoff sim` of model_relock, the logic on the analog top's ports) | 1.408 | 1.407 | 1.448 |
| Cold start at N.f = 10.98: band search done, lock flag, 100 ppm (µs after the bias wait, `signoff sim` of model_coldstart) | 4.02, 6.26, 6.28 | 4.02, 5.86, 5.26 | 4.00, 6.16, 5.82 |
| Whole cold start at N.f = 10.98: ready after the trim, 100 ppm at N.f after it (µs after the bias wait, `make coldstart`) | 117.56, 117.58 | | |
| 12.5 to 15.99 written while locked, write to 100 ppm (µs, `make word-change`) | 8.89 | | |

The whole cold start's second band search, for the trim at 500 MHz, took 7.36 µs, because its first trial waits 192 cycles for the preset from the running state. The run took 34 min of ngspice CPU for 150 µs of loop.

## Failures met

- **Ring restarting mid-cycle.** The behavioural oscillator froze its phase when its enable fell and went on from there, so the first rising edge after a wake came anywhere up to one period after the release, where the transistor ring starts from the state that its enable holds. The first comparison then carried up to 2 ns of error. `model/vco.va` now pulls a stopped oscillator's phase back to phase0 before its next rising edge, so it restarts a quarter period before that edge as the transistor ring does. The pull acts only below a quarter of the supply on en, so the runs that hold en high are unchanged.
- **Band selection cost.** A smooth select of all 16 bands (four tanh terms a band) made the oscillator's source take two thirds of the run's time. The band code is now formed by comparisons and each coefficient picked from it.
- **Time resolution of the record.** At ten digits, two time points 0.3 fs apart near 23 µs printed as the same time and the record's reader stopped. The deck writes fifteen digits, and near 80 µs ngspice still wrote steps of 1e-20 s that no double tells apart, so the reader drops a time equal to the one before and fails on one that goes back.
- **Record size.** The run's own time points, every 25 ps or less, made the record of a 150 µs cold start 2.9 GB. The deck now interpolates the saved waves onto a 0.25 ns grid (ngspice's linearize) before it writes them.
- **Lock not held before the trim.** The sequencer first left N.f for the trim's band search as soon as it flagged lock, when the oscillator was still 130 ppm off at tt, so the cold start never held 100 ppm at N.f before the trim. It now holds N.f for 64 cycles after the flag (Operating modes guide), and the loop is within 100 ppm some 0.1 µs after the flag.
- **Harness start.** The harness first waited 4 falling reference edges after reset. In one run it wrote the registers at 1.2 ns, before the register block had left reset, and the ring started 460 ns earlier than in a run of the same deck that differed only in the oscillator's source. It now waits 8 reference cycles.
