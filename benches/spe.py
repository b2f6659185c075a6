#!/usr/bin/env python3
# Static phase error under mismatch, pump codes 15 and 9 as two ngspice processes

import re
import sys
import time
from pathlib import Path

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT))

from fnpll import bench, loopcheck, measure  # noqa: E402

# Pump codes of N = 16 and N = 10 in the register block's table
CODES = {15: "n16", 9: "n10"}
# Cycles of a run; the transient pauses before each later one to move the divider edge
CYCLES = 3
# Both runs hold the same circuit, so their mismatch draws and the reference path's delay agree
SAME_DRAW = 0.5

FIGURE = re.compile(r"^(ref_delay_ps|charge_zero_ps) = (\S+)$", re.MULTILINE)


def log(message):
    print(f"spe: {message}", flush=True)


def figures(folder, name):
    found = dict(FIGURE.findall((folder / f"{name}.log").read_text(errors="replace")))
    if set(found) != {"ref_delay_ps", "charge_zero_ps"}:
        raise measure.MeasureError(f"{name}: the log has {', '.join(sorted(found)) or 'no figure'}, "
                                   "not ref_delay_ps and charge_zero_ps")
    try:
        return {key: float(value) for key, value in found.items()}
    except ValueError:
        raise measure.MeasureError(f"{name}: a figure is not a number: {found}") from None


def main():
    bench.run("spe", run_bench, parallel=len(CODES))


def run_bench(env, runner):
    started = time.time()
    scan = lambda text: loopcheck.scan_paused_log(text, CYCLES - 1)  # noqa: E731
    futures = {code: runner.submit(f"code{code}", runner.fill(ROOT / "benches" / "spe.sp",
                                                              {"code": code, "cycles": CYCLES}), scan=scan)
               for code in CODES}
    results = {code: figures(future.result(), f"code{code}") for code, future in futures.items()}

    delays = [result["ref_delay_ps"] for result in results.values()]
    if max(delays) - min(delays) > SAME_DRAW:
        raise RuntimeError(f"the reference path's delay differs between the runs "
                           f"({', '.join(f'{d:.2f}' for d in delays)} ps), so they do not hold the same mismatch draw")
    log(f"reference path delay {delays[0]:.2f} ps in both runs")
    for code, tag in CODES.items():
        print(f"phase_error_{tag}_ps = {results[code]['charge_zero_ps']:.3f}")
    worst = max(abs(result["charge_zero_ps"]) for result in results.values())
    print(f"phase_error_ps = {worst:.3f}")
    runner.report(started)


if __name__ == "__main__":
    main()
