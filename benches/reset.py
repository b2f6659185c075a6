#!/usr/bin/env python3
# Reset test of the logic in Icarus

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path.cwd()
TESTBENCH = ["tb/reset_tb.sv", "tb/cycle_loop.sv"]
RTL = ["regs.sv", "word_sync.sv", "band_search.sv", "lock_detect.sv", "standby.sv", "trim.sv",
       "mash111.sv", "cancel.sv", "aux_sdm2.sv", "dwa.sv", "datapath.sv", "pll_logic.sv"]
UNKNOWN = re.compile(r"^unknown outputs since reset: (\d+) of (\d+) bits over (\d+) samples$", re.MULTILINE)
ACTIVITY = re.compile(r"^activity: ratio \d+ to \d+, \d+ enable changes, (\d+) failed$", re.MULTILINE)
DONE = re.compile(r"^reset test done$", re.MULTILINE)


def log(message):
    print(f"reset: {message}", flush=True)


def parse(text):
    """Return the count of unknown output bits from the testbench's log."""
    unknown = UNKNOWN.findall(text)
    if len(unknown) != 1:
        raise ValueError(f"expected one unknown-output count, found {len(unknown)}")
    activity = ACTIVITY.findall(text)
    if len(activity) != 1:
        raise ValueError(f"expected one activity line, found {len(activity)}")
    if not DONE.search(text):
        raise ValueError("the testbench did not finish")
    count, bits, samples = (int(field) for field in unknown[0])
    if bits == 0 or samples == 0:
        raise ValueError("no output was sampled")

    # Trust a zero only from a run that moved
    # Unknown outputs stall the activity checks too, so a count above zero stands on its own.
    if count == 0 and int(activity[0]) != 0:
        raise ValueError(f"the logic did not run as expected ({activity[0]} activity checks failed)")
    return count


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "reset"))
    work.mkdir(parents=True, exist_ok=True)
    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            sys.exit(f"reset: {tool} not found")

    # Compile the testbench and the logic
    log(f"compiling {TESTBENCH[0]} with {len(RTL)} modules")
    build = work / "reset_tb.vvp"
    sources = [str(ROOT / name) for name in TESTBENCH] + [str(ROOT / "rtl" / name) for name in RTL]
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(build)] + sources, capture_output=True, text=True)
    if compiled.returncode != 0:
        sys.exit(f"reset: iverilog failed\n{compiled.stderr}")

    # Run it and keep the log
    log("running vvp")
    run = subprocess.run(["vvp", "-n", str(build)], capture_output=True, text=True)
    (work / "reset_tb.log").write_text(run.stdout + run.stderr)
    for line in run.stdout.splitlines():
        log(line)
    if run.returncode != 0:
        sys.exit(f"reset: vvp exited with {run.returncode}\n{run.stderr}")

    # Read the count
    try:
        count = parse(run.stdout)
    except ValueError as error:
        sys.exit(f"reset: {error}")
    print(f"unknown_outputs = {count}", flush=True)


if __name__ == "__main__":
    main()
