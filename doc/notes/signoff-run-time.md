# Sign-off run time

A whole `signoff run signoff/pll.toml` from `.ci/run` took 71 minutes on 8 cores once the refspur bench and the pointer_held fault were in, against the 60 minutes that CI is held to (41 minutes for the rows and 28 for the planted faults).

## Cause

signoff starts the jobs in the order of the rows, so the spe bench's 48 samples and the refspur bench ran before the loop bench, whose two long runs then set the end of the rows. The loop started 14 minutes into the rows and took 24 to 27 minutes. The planted faults run side by side and share the jobs evenly, so with `-j 8` replica_swap ran its 48 samples two at a time, 65 s each, for 26 minutes. The CPU time of a run also grows by a quarter to a half when every core is busy, so the sum of CPU time, not the loop alone, bounds the length of a run.

## Fix

| Change | Effect |
|---|---|
| spe runs pump codes 15 and 9 as two processes of three cycles on one mismatch draw, with one kit buffer for each enable level and `reltol=3e-4` | a sample took about 25 s of wall time against 55 to 67 s for the single transient in development runs (doc/notes/spe-bench.md), which the planted fault needs |
| `make check` gives signoff half again as many jobs as cores | each planted fault gets four jobs in place of two |
| The command benches other than the loop run at nice 10 | the loop's runs keep their cores, and the rest fill the idle ones |
| The loop preset and refspur sweep bands 6 to 13, model_peaking and model_jitter bands 2 to 12, with a check that the chosen band has a swept band on each side | about half of each band sweep |
| refspur records 8 cycles and leaves the integer word to `make refspur-integer` | 8.7 to 11.8 in place of 13.0 to 16.1 CPU minutes a corner in CI |
| model_peaking runs its band sweep and its pulsed run side by side | 4.1 in place of about 6 minutes of wall time at tt on an idle machine |

## Failure met on the way

The first run with the lower priority stopped the logic bench at its 20-minute time-out. Its pulsed run waited behind the loop bench's runs for most of the loop's 25 minutes. The time-outs of the lower-priority benches now hold the loop's run on top of their own (`signoff/pll.toml`).

## Result

The CI run on a clean clone of the commit that raised those time-outs took 55 minutes: 2 for the build and the tests, 41 for the rows and 12 for the planted faults (`.ci/run` with the locked limits beside it and an empty HOME). The loop bench started 10 minutes into the rows and ran for 26 to 30 minutes. Under a full machine the ngspice runs took 1.3 to 1.7 times the CPU time that they take alone (spe 68 to 89 s a sample against about 44 s), so the sum of CPU time still sets the length, and the margin to 60 minutes is small. The next savings are in the spe bench, whose 96 samples (the row and its planted fault) are about a third of the CPU time, and in the loop bench's probes, which repeat the first 27 and 200 ns of its runs.

In that run refspur took 32 to 36 minutes of wall time against its time-out of 45, and the logic bench 24 against 40, so the time-outs of every lower-priority bench were raised to 60 minutes afterwards. That change was not run through CI.

## Later changes to the benches' run time

The runs below were made one bench at one corner with `signoff sim signoff/pll.toml BENCH --corner tt` on the schematic, on a machine whose 8 cores were shared with other simulations, so their CPU times vary by up to a fifth from run to run. No CI run was made with these changes.

| Change | Effect at tt |
|---|---|
| The loop bench's settling run placed its own reference while its transient was paused, in place of a 200 ns probe run; it missed its placement by 26 ps at ff_cold in CI and was taken back (note Settling run placing its own reference) | at tt the probe's 57 s of CPU and its start-up went, about 4 % of the settling run; none now |
| The loop bench's transistor probe stays, because a run that read its own edges would have to run two more reference cycles of the whole loop, which cost about as much as the probe | none |
| The logic bench runs the case groups rotation, words, refused and bands on the twin's design values beside its pulsed run, and trim, fails, coldstart and standby on the pulsed fit after it | 19 s of vvp beside the pulsed run and 20 s after it; the bench took 322 s of wall time, with 253 s of CPU in the pulsed run and 26 s in the model's phase step |
| The refspur bench fits its trim gain from a short pulsed run at its own pump code and lock voltage | 261 s more CPU at tt, in series with the fractional lock run, so about as much more wall time |

Together these add CPU to a sign-off run, because the refspur bench's pulsed run at each of its three corners costs more than the loop and logic benches save.
