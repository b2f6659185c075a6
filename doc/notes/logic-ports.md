# Detector outputs to the logic

## Failure

The register guide connected the logic's clk_ref to ref_pfd and its up, dn and win inputs to the detector and the DAC window, but none of these was a port of `pll_pump` or `pll_analog`. Joined to the analog top through its ports, the logic could only be clocked from ref_in, with up, dn and win tied low. The lock detector's window flip-flops then never sample, every reference cycle with one divider edge counts as clean, and STATUS[0] reports lock whatever the phase. The wake's release of the ring and divider also comes on ref_in, about 2.6 ns before the comparison.

The lock_detect bench joins the logic and a register host in Icarus to `pll_pump` on transistors through its ports alone, with the divider's output from a source 0.5 % fast. On the top as it stood (clk_ref from ref_in, up, dn and win low), 1179 of 2000 judged cycles reported lock, and the run in lock reported it over its last 100 cycles (`signoff sim signoff/pll.toml lock_detect --corner tt` of the commit that added the bench, schematic).

## Cause

No bench joined the logic to the analog top as shipped. The loop decks clock the datapath from ref_in and have no lock detector, and the system model builds its own netlist, in which ref_pfd, up, dn and win reached the logic directly.

## Fix

`pll_pump` and `pll_analog` have four more outputs, clk_ref, lock_up, lock_dn and lock_win, each with 30 fF of route and the logic's input pins (7.4 fF on clk_ref, 4 fF on lock_up and lock_dn, 7.2 fF on lock_win). Kit buffers (`sky130_fd_sc_hd__buf_2`) beside the detector drive lock_up, lock_dn and lock_win, so that the route never loads the switch drive of up and dn or the window's edges. clk_ref is ref_pfd itself over 100 Ω of route, because ref_pfd's last stage is sized for 50 fF and carried about 20 fF. The register guide's din table names these ports. The loop decks clock the datapath from clk_ref, the ngspice loop model from its ref_pfd, and the system model takes ref_pfd as clk_ref and up, dn and win through bridges delayed by the kit buffers' delay, which model_relock, model_coldstart and model_word_change measure on the pump side at their corner (`benches/logic_ports.sp`). The decks that build the detector from its blocks (spe, pumpdac, refdelay) carry the same buffers and loads.

A first version put a kit buffer on clk_ref too. The buffers' delay was 168 ps at tt, 265 ps at ss_hot and 199 ps at ff_cold at 125 °C (the port deck in `signoff sim` of model_relock, schematic), and it put the ring's release at wake that much after the comparison. The wake's frequency kick grew by about half (+2825 against +1895 ppm 0.55 µs after the ss_hot entry at the largest |Δφ|), and model_relock gave 1.947, 2.927 and 2.807 µs at tt, ss_hot and ff_cold.

With the fix, the lock_detect bench reports lock in none of the 2000 cycles off frequency and in all of the last 100 in lock (`signoff sim signoff/pll.toml lock_detect --corner tt`, schematic, in four processes of 500 cycles, 88 min of ngspice CPU and 22.5 min of wall time beside other runs). The delay line's delay at tt moved from 2.615 to 2.649 ns with the route on ref_pfd, and its centre error from 0.112 to 0.079 ns (refdelay bench by `signoff sim`, schematic). model_relock at 125 °C gives 1.408, 1.407 and 1.448 µs at tt, ss_hot and ff_cold, against 1.368, 1.648 and 1.448 µs before (note Relock after standby, model).

## Bench cost

The lock_detect bench runs at tt only. A reference cycle of the pump side with the logic costs about 4 s of CPU at the default options. Device bypass with abstol 1e-10 and chgtol 1e-13 takes it to about 1.5 to 2.2 s, and over 30 cycles it moved ref_pfd by 4 ps and the window's close by 38 ps against the default options. reltol 5e-3, or chgtol 1e-13 alone, broke the delay line in the same check (its window closed 1.3 ns early and moved by 0.4 ns rms from cycle to cycle), so neither is used. The 2000 cycles run as eight processes of 250 judged cycles, a slip and a quarter each, each starting an eighth of the reference period later. In the first CI run with the bench (four processes of 500 cycles, 86.5 min of ngspice CPU and 22.5 min of wall time), signoff started it last, 46 minutes in, because it starts the benches in the order of their rows, and the whole of `.ci/run` took 76 minutes. Its rows now come first among the project's own. The port deck of the model benches ran with a 5 ps step there and took 150 to 196 s of CPU at each of nine runs, and now runs to 62 ns with a 20 ps step.
