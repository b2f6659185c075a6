#!/usr/bin/env python3
# Lock detection through the analog top's ports

import subprocess
import sys
import time
from pathlib import Path

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT))

from fnpll import bench, loopcheck, measure  # noqa: E402

T_REF = 20e-9
LOGIC_RTL = ["regs.sv", "word_sync.sv", "band_search.sv", "lock_detect.sv", "standby.sv", "trim.sv",
             "mash111.sv", "cancel.sv", "aux_sdm2.sv", "dwa.sv", "datapath.sv", "pll_logic.sv"]

# The deck starts from the bias's operating point, so the logic's bias wait is cut to 16 cycles.
BIAS_CYCLES = 16

# Divider 0.5 % fast for 2000 judged cycles, in eight runs side by side that start an eighth of the reference
# period apart, each judging 250 cycles, a slip and a quarter; and in lock 0.4 ns after ref_pfd's nominal
# 2.5 ns, where lock must be reported over the last 100 cycles
SETUP_CYCLES = 40
OFF_RUNS = 8
OFF_CYCLES = 250
HELD_CYCLES = 100
DIV_DELAY = 2.9e-9
RUNS = {f"off_frequency_{index}": {"div_period": T_REF / 1.005, "div_delay": DIV_DELAY + index * T_REF / OFF_RUNS,
                                   "cycles": SETUP_CYCLES + OFF_CYCLES}
        for index in range(OFF_RUNS)}
RUNS["in_lock"] = {"div_period": T_REF, "div_delay": DIV_DELAY, "cycles": 240}


def log(message):
    print(f"lock_detect: {message}", flush=True)


def compile_host(folder):
    # The path stays lower case in the run folder, because ngspice lowers sim_args
    folder.mkdir(exist_ok=True)
    sources = [str(ROOT / "benches" / "lock_host.sv")] + [str(ROOT / "rtl" / name) for name in LOGIC_RTL]
    result = subprocess.run(["iverilog", "-g2012", "-s", "lock_host", f"-Plock_host.BIAS_CYCLES={BIAS_CYCLES}",
                             "-o", str(folder / "lock_host.vvp")] + sources, capture_output=True, text=True)
    if result.returncode != 0:
        raise RuntimeError(f"iverilog failed\n{result.stdout}{result.stderr}")


def deck(runner, setting):
    values = {"div_period": repr(setting["div_period"]), "div_delay": repr(setting["div_delay"]),
              "t_stop": repr(10e-9 + setting["cycles"] * T_REF)}
    return runner.fill(ROOT / "benches" / "lock_detect.sp", values)


def read_flags(folder, vdd):
    # Reference cycles after the detector's release, and those with STATUS[0] set
    data = measure.read_wrdata(folder / "lock.txt", ["v(ref_in)", "v(clear)", "v(locked)"])
    half = 0.5 * vdd
    released = measure.falling_edges(data["time"], data["v(clear)"], half)
    if len(released) == 0:
        raise RuntimeError(f"{folder.name}: the logic never released the detector")
    falls = measure.falling_edges(data["time"], data["v(ref_in)"], half)
    cycles, flagged = loopcheck.flagged_cycles(falls, data["time"], data["v(locked)"], released[-1], half)
    return released[-1], cycles, flagged, falls, data


def main(env, runner):
    started = time.time()
    log(f"corner {env['corner']}, {env['vdd']} V, {env['temp']} C; the logic's RTL joined to the pump side "
        "on transistors through its ports, divider from a source")
    futures = {}
    for name, setting in RUNS.items():
        compile_host(env["dir"] / name)
        log(f"{name}: divider period {setting['div_period'] * 1e9:.4f} ns, {setting['cycles']} reference cycles")
        futures[name] = runner.submit(name, deck(runner, setting))
    folders = {name: future.result() for name, future in futures.items()}

    # Off frequency: no cycle may report lock
    total = flagged_total = 0
    for index in range(OFF_RUNS):
        name = f"off_frequency_{index}"
        released, cycles, flagged, _, _ = read_flags(folders[name], env["vdd"])
        log(f"{name}: detector released at {released * 1e9:.1f} ns, {cycles} cycles judged, {flagged} with lock "
            "reported")
        if cycles < OFF_CYCLES:
            raise RuntimeError(f"{name}: only {cycles} cycles after the release, not {OFF_CYCLES}")
        total += cycles
        flagged_total += flagged
    print(f"off_frequency_cycles = {total}")
    print(f"off_frequency_lock_cycles = {flagged_total}")

    # In lock: lock must be reported through the last cycles
    released, cycles, flagged, falls, data = read_flags(folders["in_lock"], env["vdd"])
    if cycles < HELD_CYCLES:
        raise RuntimeError(f"in_lock: only {cycles} cycles after the release")
    last = falls[falls > released][-HELD_CYCLES]
    _, held = loopcheck.flagged_cycles(falls, data["time"], data["v(locked)"], last - 1e-12, 0.5 * env["vdd"])
    log(f"in_lock: detector released at {released * 1e9:.1f} ns, {cycles} cycles judged, {flagged} with lock "
        f"reported, {held} of the last {HELD_CYCLES}")
    print(f"in_lock_lock_cycles = {flagged}")
    print(f"in_lock_held_cycles = {held}")
    runner.report(started)


if __name__ == "__main__":
    bench.run("lock_detect", main, parallel=len(RUNS))
