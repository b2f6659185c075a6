# Band search, lock detector, standby and logic top testbenches

import re
import shutil
import subprocess
import threading
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SUMMARY = re.compile(r"^(\d+) passed, (\d+) failed$", re.MULTILINE)
TIMEOUT_S = 120

LOGIC = ["cycle_loop.sv", "regs.sv", "word_sync.sv", "band_search.sv", "lock_detect.sv", "standby.sv", "trim.sv",
         "mash111.sv", "cancel.sv", "aux_sdm2.sv", "dwa.sv", "datapath.sv", "pll_logic.sv"]
BENCHES = {
    "band_search": ["band_search.sv"],
    "lock_detect": ["lock_detect.sv"],
    "standby": ["standby.sv"],
    "pll_logic": LOGIC,
}


def run_bench(name, build_dir):
    # Fail rather than skip when the simulator is missing
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} not found"

    # Compile the testbench and its modules
    # The cycle loop model lives in tb/, the rest in rtl/.
    build = build_dir / f"{name}_tb.vvp"
    sources = [ROOT / ("tb" if source == "cycle_loop.sv" else "rtl") / source for source in BENCHES[name]]
    compile_run = subprocess.run(
        ["iverilog", "-g2012", "-I", str(ROOT / "tb"), "-o", str(build), str(ROOT / "tb" / f"{name}_tb.sv")] + [str(path) for path in sources],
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
                        "jitter: uniform within 2.35 ns", "unjudged: every third edge"):
            assert heading in log, f"missing run {heading!r}"
        assert count(log, r"^unknown outputs: (\d+)$") == 0
    elif name == "pll_logic":
        starts = re.findall(r"^  ready after (\d+) cycles, (\d+) searches", log, re.MULTILINE)
        assert len(starts) == 8, f"expected 8 cold starts, found {len(starts)}"
        assert [int(searches) for _, searches in starts] == [2, 2, 0, 1, 0, 2, 2, 2]
        wakes = re.findall(r"^  wake \d+", log, re.MULTILINE)
        assert len(wakes) == 11, f"expected 11 wakes, found {len(wakes)}"
        assert count(log, r"^  \d+ wakes, (\d+) with a remainder above 0.25") >= 1
    else:
        assert count(log, r"^standby cycles: (\d+)$") == 39
        assert len(re.findall(r"^  entry at ", log, re.MULTILINE)) == 39
        assert count(log, r"^unknown outputs: (\d+)$") == 0
        assert count(log, r"^divider edges while held in reset: (\d+)$") == 0
