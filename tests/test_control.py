# Band search, lock detector and standby testbenches

import re
import shutil
import subprocess
import threading
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SUMMARY = re.compile(r"^(\d+) passed, (\d+) failed$", re.MULTILINE)
TIMEOUT_S = 120

BENCHES = {
    "band_search": "band_search.sv",
    "lock_detect": "lock_detect.sv",
    "standby": "standby.sv",
}


def run_bench(name, build_dir):
    # Fail rather than skip when the simulator is missing
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} not found"

    # Compile the testbench and its module
    build = build_dir / f"{name}_tb.vvp"
    compile_run = subprocess.run(
        ["iverilog", "-g2012", "-o", str(build), str(ROOT / "tb" / f"{name}_tb.sv"),
         str(ROOT / "rtl" / BENCHES[name])],
        capture_output=True, text=True,
    )
    assert compile_run.returncode == 0, compile_run.stderr

    # Run it, echoing progress
    # A timer kills a run that hangs, because reading its output would otherwise block for ever.
    print(f"running the {name} testbench", flush=True)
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
    assert not timed_out.is_set(), f"{name} testbench timed out after {TIMEOUT_S} s"
    assert process.returncode == 0, f"vvp exited with {process.returncode}"
    return "".join(lines)


@pytest.fixture(scope="module", params=sorted(BENCHES))
def bench(request, tmp_path_factory):
    name = request.param
    return name, run_bench(name, tmp_path_factory.mktemp(name))


def count(log, pattern):
    match = re.search(pattern, log, re.MULTILINE)
    assert match, f"no line matching {pattern!r}"
    return int(match.group(1))


def test_no_failed_check(bench):
    name, log = bench
    match = SUMMARY.search(log)
    assert match, f"{name}: no summary line, the testbench did not finish"
    failures = [line for line in log.splitlines() if line.startswith("FAIL")]
    assert int(match.group(2)) == 0 and not failures, "\n".join(failures)


def test_coverage(bench):
    # Require the runs that the checks depend on
    name, log = bench
    if name == "band_search":
        assert count(log, r"^searches: (\d+)$") >= 97
        assert len(re.findall(r"^  (?:below|above) decision \d+\|\d+ ", log, re.MULTILINE)) == 30
        assert len(re.findall(r"fail 1, misses", log)) == 5
        assert count(log, r"^divider edges counted with vctrl more than 2 mV from vmid: (\d+)$") == 0
    elif name == "lock_detect":
        for heading in ("locked:", "slip: one divider edge missing", "slip: one extra divider edge",
                        "frequency error: divider 200 ppm fast", "frequency error: divider 100 ppm slow",
                        "jitter: uniform within 2.35 ns"):
            assert heading in log, f"missing run {heading!r}"
        assert count(log, r"^unknown outputs: (\d+)$") == 0
    else:
        assert count(log, r"^standby cycles: (\d+)$") == 39
        assert len(re.findall(r"^  entry at ", log, re.MULTILINE)) == 39
        assert count(log, r"^unknown outputs: (\d+)$") == 0
        assert count(log, r"^divider edges while held in reset: (\d+)$") == 0
