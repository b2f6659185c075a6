# Loop bench's lock windows

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from fnpll.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
F_STEP = 15.97 * 50e6
T_STOP = 3.0e-6


def bench_module():
    spec = importlib.util.spec_from_file_location("loop_bench", ROOT / "benches" / "loop.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def divided_edges(error_at, t_end=T_STOP, cycles_per_edge=16):
    # Integrate the oscillator's phase finely and take every cycles_per_edge-th cycle
    time = np.linspace(0.0, t_end + 20e-9, 2_000_001)
    frequency = F_STEP * (1 + error_at(time) * 1e-6)
    phase = np.concatenate([[0.0], np.cumsum(0.5 * (frequency[1:] + frequency[:-1]) * np.diff(time))])
    marks = np.arange(1, int(phase[-1] / cycles_per_edge)) * cycles_per_edge
    return np.interp(marks, phase, time)


def test_constant_error_reads_the_same_in_every_window():
    loop = bench_module()
    print("fitting three windows on a constant +40 ppm")
    figures = loop.tail_windows(divided_edges(lambda t: np.full_like(t, 40.0)), T_STOP)
    print(figures)
    assert list(figures) == ["lock_ppm", "lock_ppm_end_less_0p2us", "lock_ppm_end_less_0p1us"]
    for value in figures.values():
        assert value == pytest.approx(40.0, abs=0.05)


@pytest.mark.parametrize("slope", [100.0, -100.0])
def test_ramp_gives_each_window_its_middle(slope):
    # An error ramp of slope ppm/us reads its value at the middle of each 1 us window, within the
    # 1 ppm that the edges' own placement in the window allows (half of a 20 ns spacing)
    loop = bench_module()
    print(f"fitting a ramp of {slope:+.0f} ppm/us that ends at zero")
    figures = loop.tail_windows(divided_edges(lambda t: slope * (t - T_STOP) * 1e6), T_STOP)
    print(figures)
    assert figures["lock_ppm"] == pytest.approx(-0.5 * slope, abs=1.2)
    assert figures["lock_ppm_end_less_0p1us"] == pytest.approx(-0.6 * slope, abs=1.2)
    assert figures["lock_ppm_end_less_0p2us"] == pytest.approx(-0.7 * slope, abs=1.2)


def test_tail_step_shows_only_in_the_earlier_windows():
    # +100 ppm until 0.2 us before the stop and 0 after, so only the last window escapes part of it
    loop = bench_module()
    figures = loop.tail_windows(divided_edges(lambda t: np.where(t < T_STOP - 0.2e-6, 100.0, 0.0)), T_STOP)
    print(figures)
    assert figures["lock_ppm_end_less_0p2us"] == pytest.approx(100.0, abs=0.5)
    assert 10.0 < figures["lock_ppm"] < figures["lock_ppm_end_less_0p1us"] < 99.0


def test_window_arithmetic_uses_the_divided_count():
    # The same edges read as divide-by-8 give half the frequency, far off the word
    loop = bench_module()
    edges = divided_edges(lambda t: np.zeros_like(t))
    assert loop.tail_windows(edges, T_STOP)["lock_ppm"] == pytest.approx(0.0, abs=0.05)
    assert loop.tail_windows(edges, T_STOP, cycles_per_edge=8)["lock_ppm"] == pytest.approx(-5e5, rel=1e-4)


@pytest.mark.parametrize("case", ["short", "gap", "late", "empty", "none"])
def test_uncovered_windows_fail(case):
    loop = bench_module()
    edges = divided_edges(lambda t: np.zeros_like(t))
    if case == "short":
        edges = edges[edges < T_STOP - 0.5e-6]
    elif case == "gap":
        edges = edges[(edges < 2.0e-6) | (edges > 2.3e-6)]
    elif case == "late":
        edges = edges[edges > T_STOP - 0.9e-6]
    elif case == "empty":
        edges = np.array([])
    else:
        edges = np.array([1e-6])
    print(f"{case}: {len(edges)} edges")
    with pytest.raises(MeasureError):
        loop.tail_windows(edges, T_STOP)
