# Register block testbench

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["regs.sv", "word_sync.sv"]
SUMMARY = re.compile(r"^(\d+) passed, (\d+) failed$", re.MULTILINE)


@pytest.fixture(scope="module")
def bench_log(tmp_path_factory):
    # Fail rather than skip when the simulator is missing
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} not found"

    # Compile the testbench and the block
    build = tmp_path_factory.mktemp("regs") / "regs_tb.vvp"
    compile_run = subprocess.run(
        ["iverilog", "-g2012", "-I", str(ROOT / "tb"), "-o", str(build), str(ROOT / "tb" / "regs_tb.sv")]
        + [str(ROOT / "rtl" / name) for name in SOURCES],
        capture_output=True, text=True,
    )
    assert compile_run.returncode == 0, compile_run.stderr

    # Run it, echoing progress
    print("running the register testbench", flush=True)
    run = subprocess.run(["vvp", "-n", str(build)], capture_output=True, text=True)
    print(run.stdout, end="", flush=True)
    assert run.returncode == 0, "vvp exited with an error"
    return run.stdout


def test_no_failed_check(bench_log):
    match = SUMMARY.search(bench_log)
    assert match, "no summary line from the testbench"
    failures = [line for line in bench_log.splitlines() if line.startswith("FAIL")]
    assert int(match.group(2)) == 0 and not failures, "\n".join(failures)
    assert int(match.group(1)) >= 80


def test_crossing_ran(bench_log):
    # Require the crossing count line
    match = re.search(r"^  (\d+) words taken on clk_div, (\d+) never held, (\d+) held-word moves",
                      bench_log, re.MULTILINE)
    assert match, "no crossing summary from the testbench"
    assert int(match.group(1)) > 50 and int(match.group(2)) == 0 and int(match.group(3)) == 0
