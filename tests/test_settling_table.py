# Filter sizing of the settling table

import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

from fnpll import linear

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "settling_table.py"

# The typical filter and loop at N = 13 of the model_peaking run at tt
PRESENT = linear.Filter(6.515e3, 77.51e-12, 7.705e-12, 4.824e3, 0.828e-12)
ICP = 140.945e-6
KVCO = 143.69e6


def table_module():
    spec = importlib.util.spec_from_file_location("settling_table", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def loop_of(flt):
    return linear.Loop(flt, icp=ICP, kvco=KVCO, ratio=13)


def test_sizing_gives_back_the_present_filter():
    table = table_module()
    bandwidth = linear.bandwidth_hz(loop_of(PRESENT))
    print(f"present filter: {bandwidth / 1e6:.4f} MHz")
    flt = table.size_filter(loop_of, PRESENT.r1 * PRESENT.c1, PRESENT.c1 / PRESENT.c2, bandwidth,
                            PRESENT.r3, PRESENT.c3)
    print(flt)
    for name in ("r1", "c1", "c2", "r3", "c3"):
        assert getattr(flt, name) == pytest.approx(getattr(PRESENT, name), rel=1e-4)


@pytest.mark.parametrize("targets", [(2.0e6, 2.5e6), (2.5e6, 2.0e6)])
def test_sizing_holds_the_shape_and_widens_with_r1(targets):
    table = table_module()
    sized = {}
    for bandwidth in targets:
        flt = table.size_filter(loop_of, 400e-9, 8.0, bandwidth, PRESENT.r3, PRESENT.c3)
        print(f"{bandwidth / 1e6:.1f} MHz: R1 {flt.r1:.1f} Ohm, C1 {flt.c1 * 1e12:.3f} pF, C2 {flt.c2 * 1e12:.3f} pF")
        assert linear.bandwidth_hz(loop_of(flt)) == pytest.approx(bandwidth, rel=1e-3)
        assert flt.r1 * flt.c1 == pytest.approx(400e-9, rel=1e-12)
        assert flt.c1 / flt.c2 == pytest.approx(8.0, rel=1e-12)
        assert (flt.r3, flt.c3) == (PRESENT.r3, PRESENT.c3)
        sized[bandwidth] = flt.r1
    assert sized[2.5e6] > 1.1 * sized[2.0e6]


@pytest.mark.parametrize("arguments", [(400e-9, 8.0, 40e6), (400e-9, 8.0, 1e3), (0.0, 8.0, 2.5e6),
                                       (400e-9, -8.0, 2.5e6), (400e-9, float("nan"), 2.5e6)])
def test_sizing_out_of_reach_fails(arguments):
    table = table_module()
    with pytest.raises(linear.LinearError):
        table.size_filter(loop_of, *arguments, PRESENT.r3, PRESENT.c3)


def test_shape_option_reads_units():
    table = table_module()
    assert table.parse_shape("400,8") == (pytest.approx(400e-9), 8.0, 2.5e6)
    assert table.parse_shape("380,9,2.7") == (pytest.approx(380e-9), 9.0, pytest.approx(2.7e6))


@pytest.mark.parametrize("option", [["--shape", "400"], ["--shape", "400,8,2.5,1"], ["--shape", "400,x"],
                                    ["--shape", "-400,8"],
                                    ["--shape", "400,8", "--filter", "6.63,60.4,7.54,4.82,0.828"]])
def test_bad_shape_option_fails(tmp_path, option):
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path), *option], capture_output=True, text=True,
                            cwd=ROOT)
    print(f"{option}: exit {result.returncode}, {result.stderr.strip().splitlines()[-1]}")
    assert result.returncode == 2
    assert "--shape" in result.stderr
