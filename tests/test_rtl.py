# Logic datapath testbench

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["mash111.sv", "cancel.sv", "aux_sdm2.sv", "dwa.sv", "datapath.sv", "pll_datapath.sv"]
SUMMARY = re.compile(r"^(\d+) passed, (\d+) failed$", re.MULTILINE)


@pytest.fixture(scope="module")
def bench_log(tmp_path_factory):
    # Fail rather than skip when the simulator is missing
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} not found"

    # Compile the testbench and the logic
    build = tmp_path_factory.mktemp("rtl") / "datapath_tb.vvp"
    compile_run = subprocess.run(
        ["iverilog", "-g2012", "-I", str(ROOT / "tb"), "-o", str(build), str(ROOT / "tb" / "datapath_tb.sv")]
        + [str(ROOT / "rtl" / name) for name in SOURCES],
        capture_output=True, text=True,
    )
    assert compile_run.returncode == 0, compile_run.stderr

    # Run it, echoing progress
    lines = []
    with subprocess.Popen(["vvp", "-n", str(build)], stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True) as process:
        for line in process.stdout:
            print(line, end="", flush=True)
            lines.append(line)
    assert process.returncode == 0, "vvp exited with an error"
    return "".join(lines)


def test_summary_present(bench_log):
    assert SUMMARY.search(bench_log), "no summary line from the testbench"


def test_no_failed_check(bench_log):
    match = SUMMARY.search(bench_log)
    assert match, "no summary line from the testbench"
    failures = [line for line in bench_log.splitlines() if line.startswith("FAIL")]
    assert int(match.group(2)) == 0 and not failures, "\n".join(failures)
    assert int(match.group(1)) > 0


def test_no_unknown_output(bench_log):
    match = re.search(r"^unknown outputs: (\d+)$", bench_log, re.MULTILINE)
    assert match, "no unknown-output count from the testbench"
    assert int(match.group(1)) == 0


def test_upset_runs_present(bench_log):
    # Require both upset runs
    upsets = re.findall(r"^  upset at cycle (\d+),", bench_log, re.MULTILINE)
    assert len(upsets) == 2, f"expected 2 upset runs, found {len(upsets)}"


def test_alternating_writes_present(bench_log):
    # Require the three runs of writes across an integer
    runs = re.findall(r"^alternating N\.f: ratio (\d+) to (\d+) over (\d+) cycles, (\d+) ratios outside",
                      bench_log, re.MULTILINE)
    assert len(runs) == 3, f"expected 3 alternating-write runs, found {len(runs)}"
    for low, high, cycles, outside in runs:
        assert 7 <= int(low) and int(high) <= 19 and int(outside) == 0
        assert int(cycles) > 3000


LOGIC = ["regs.sv", "word_sync.sv", "band_search.sv", "lock_detect.sv", "standby.sv", "trim.sv",
         "mash111.sv", "cancel.sv", "aux_sdm2.sv", "dwa.sv", "datapath.sv", "pll_logic.sv"]


def test_logic_synthesises(tmp_path):
    # Synthesise the whole logic to generic cells
    assert shutil.which("yosys"), "yosys not found"
    sources = " ".join(str(ROOT / "rtl" / name) for name in LOGIC)
    print("synthesising pll_logic with yosys", flush=True)
    run = subprocess.run(["yosys", "-q", "-l", str(tmp_path / "synth.log"), "-p",
                          f"read_slang {sources}; synth -top pll_logic; stat"],
                         capture_output=True, text=True)
    log = (tmp_path / "synth.log").read_text() if (tmp_path / "synth.log").exists() else ""
    assert run.returncode == 0, run.stderr + log[-2000:]
    cells = re.findall(r"^\s+(\d+) cells$", log, re.MULTILINE)
    assert cells, "no cell count in the yosys log"
    print(f"{cells[-1]} generic cells", flush=True)
    assert int(cells[-1]) > 1000
    assert "Found and reported 0 problems" in log
