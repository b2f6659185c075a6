# Trim testbench

import re
import shutil
import subprocess
import threading
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
TESTBENCH = ["tb/trim_tb.sv", "tb/cycle_loop.sv"]
SOURCES = ["trim.sv", "lock_detect.sv", "mash111.sv", "cancel.sv", "aux_sdm2.sv", "dwa.sv", "datapath.sv"]
SUMMARY = re.compile(r"^(\d+) passed, (\d+) failed$", re.MULTILINE)
RESULT = re.compile(r"^  done after \d+ cycles, servo ended after -?\d+: g = (\d+) \(fitted ([\d.]+), (-?[\d.]+) %\), "
                    r"offset -?\d+/64 code at the end of the servo, fail (\d)$", re.MULTILINE)
TIMEOUT_S = 120


@pytest.fixture(scope="module")
def bench_log(tmp_path_factory):
    # Fail rather than skip when the simulator is missing
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} not found"

    # Compile the testbench, the trim and the datapath
    build = tmp_path_factory.mktemp("trim") / "trim_tb.vvp"
    compile_run = subprocess.run(
        ["iverilog", "-g2012", "-I", str(ROOT / "tb"), "-o", str(build)] + [str(ROOT / name) for name in TESTBENCH]
        + [str(ROOT / "rtl" / name) for name in SOURCES],
        capture_output=True, text=True,
    )
    assert compile_run.returncode == 0, compile_run.stderr

    # Run it, echoing progress
    # A timer kills a run that hangs, because reading its output would otherwise block for ever.
    print("running the trim testbench", flush=True)
    lines = []
    with subprocess.Popen(["vvp", "-n", str(build)], stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True) as process:
        timed_out = threading.Event()

        def expire():
            timed_out.set()
            process.kill()

        timer = threading.Timer(TIMEOUT_S, expire)
        timer.start()
        try:
            for line in process.stdout:
                print(line, end="", flush=True)
                lines.append(line)
        finally:
            timer.cancel()
    assert not timed_out.is_set(), f"trim testbench timed out after {TIMEOUT_S} s"
    assert process.returncode == 0, f"vvp exited with {process.returncode}"
    return "".join(lines)


def test_no_failed_check(bench_log):
    match = SUMMARY.search(bench_log)
    assert match, "no summary line, the testbench did not finish"
    failures = [line for line in bench_log.splitlines() if line.startswith("FAIL")]
    assert int(match.group(2)) == 0 and not failures, "\n".join(failures)
    assert int(match.group(1)) >= 50


def test_cases_present(bench_log):
    # Require the four trims that succeed and the two that cannot
    results = RESULT.findall(bench_log)
    assert len(results) == 6, f"expected 6 trim results, found {len(results)}"
    assert [int(fail) for *_, fail in results] == [0, 0, 0, 0, 1, 1]


def test_gain_near_fitted(bench_log):
    # Hold the successful trims to the fitted gain, both ways
    for gain, fitted, error, fail in RESULT.findall(bench_log)[:4]:
        assert abs(int(gain) - float(fitted)) <= 0.05 * float(fitted), f"g = {gain} against {fitted}"
        assert abs(float(error)) <= 5.0


def test_windows_covered(bench_log):
    # Require the short, nominal and long windows
    windows = re.findall(r"window ([\d.]+) ns, sampler threshold", bench_log)
    assert {"3.75", "5.00", "6.25", "3.00"} <= set(windows)


def test_no_unknown_output(bench_log):
    match = re.search(r"^unknown outputs: (\d+)$", bench_log, re.MULTILINE)
    assert match, "no unknown-output count from the testbench"
    assert int(match.group(1)) == 0
