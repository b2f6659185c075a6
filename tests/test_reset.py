# Reset test reader and bench

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import reset  # noqa: E402

GOOD = """clocks running from power-up
reset asserted
unknown outputs in reset: 3 of 96 bits over 32 samples
unknown outputs since reset: 5 of 96 bits over 1667 samples
activity: ratio 10 to 14, 381 enable changes, 0 failed
reset test done
"""


def test_count_read():
    assert reset.parse(GOOD) == 5


def test_unknown_count_stands_without_activity():
    # Keep a non-zero count when the activity checks failed
    assert reset.parse(GOOD.replace("0 failed", "2 failed")) == 5


def test_in_reset_count_not_taken():
    # Read the count since reset, not the one in reset
    text = GOOD.replace("since reset: 5", "since reset: 0")
    assert reset.parse(text) == 0


@pytest.mark.parametrize("broken", [
    "",
    GOOD.replace("unknown outputs since reset: 5 of 96 bits over 1667 samples\n", ""),
    GOOD.replace("since reset: 5", "since reset: x"),
    GOOD.replace("reset test done\n", ""),
    GOOD + "unknown outputs since reset: 0 of 96 bits over 1667 samples\n",
    GOOD.replace("over 1667 samples", "over 0 samples"),
    GOOD.replace("since reset: 5", "since reset: 0").replace("0 failed", "2 failed"),
    GOOD.replace("activity: ratio 10 to 14, 381 enable changes, 0 failed\n", ""),
])
def test_broken_log_fails(broken):
    with pytest.raises(ValueError):
        reset.parse(broken)


def test_bench_runs(tmp_path):
    # Run the bench as signoff would
    print("running benches/reset.py", flush=True)
    run = subprocess.run([sys.executable, "benches/reset.py"], cwd=ROOT, capture_output=True, text=True,
                         env={"PATH": __import__("os").environ["PATH"], "SIGNOFF_DIR": str(tmp_path)})
    print(run.stdout, flush=True)
    assert run.returncode == 0, run.stderr
    assert "unknown_outputs = 0" in run.stdout.splitlines()
