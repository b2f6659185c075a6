# Reference spur: error report at the first pause

## Problem

The lock deck of the reference spur bench pauses its transient twice (`stop when time > ...`) to move the reference between search blocks. Every run of the first version failed its log check, which took `doAnalyses: Too many iterations without convergence` and `simulation interrupted` for simulator errors. The first pause printed the iteration-limit message and the second printed `doAnalyses: pause requested`. The record was complete and smooth across both pauses, and every divider edge kept its delay from the time that the logic logged to within 2 ps (`signoff sim signoff/pll.toml refspur --corner tt`, schematic).

## Cause

The operating point of the lock deck is found only by dynamic gmin stepping, after a first Newton attempt that runs into its iteration limit. ngspice keeps that attempt's message and prints it in place of `pause requested` at the next pause of the analysis. A short deck that paused twice with its stderr apart showed `Starting dynamic gmin stepping`, then the iteration-limit message at the first pause and `pause requested` at the second.

## Fix

`fnpll.refspur.scan_paused_log` reads the log of a paused transient. It takes out each pause's own lines, from `condition met: stop` to `simulation interrupted`, with the `doAnalyses` line between them whatever it says, and requires exactly as many pauses as the deck sets. Every other error line fails the run, as does a pause that is not closed. The bench also fails if the record stops before its planned end. Note that the shim's time-reversal messages are counted and reported, not failed, as in the closed-loop bench.
