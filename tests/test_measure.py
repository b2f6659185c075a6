# Waveform measurement tests

from pathlib import Path

import numpy as np
import pytest

from fnpll.measure import (
    MeasureError,
    cycle_frequency_error,
    falling_edges,
    fitted_frequency_error_ppm,
    frequency_error_ppm,
    largest_difference_pct,
    mean_power_mw,
    period_frequency,
    read_wrdata,
    reference_cycle_frequency,
    rising_edges,
)

CASES = Path(__file__).parent / "cases"
WRDATA = CASES / "wrdata_sine_clock.txt"


def stepped_edges(f_before, f_after, t_step, t_stop):
    """Edges of an oscillator whose frequency steps at t_step, phase continuous."""
    before = np.arange(0.0, t_step, 1.0 / f_before)
    phase_at_step = t_step * f_before
    first_after = np.ceil(phase_at_step)
    cycles = np.arange(first_after, first_after + (t_stop - t_step) * f_after)
    after = t_step + (cycles - phase_at_step) / f_after
    return np.concatenate((before, after[after > before[-1]]))


# ngspice case file

def test_wrdata_case_reads_vectors():
    data = read_wrdata(WRDATA, ["V(a)", "v(clk)", "i(vdd)"])
    print(f"read {len(data['time'])} rows, keys {sorted(data)}")
    assert sorted(data) == ["V(a)", "i(vdd)", "time", "v(clk)"]
    assert data["time"][0] == 0.0
    assert data["time"][-1] == pytest.approx(40e-9)
    assert np.all(data["i(vdd)"] == -1e-3)


def test_wrdata_case_all_columns():
    data = read_wrdata(WRDATA)
    assert sorted(data) == ["i(vdd)", "time", "v(a)", "v(clk)"]


def test_wrdata_case_sine_edges():
    # Crossings of 0.9 + 0.9 sin(2 pi 50 MHz t) through 0.5 V
    data = read_wrdata(WRDATA, ["v(a)"])
    angle = np.arcsin(-0.4 / 0.9)
    period = 20e-9
    rise = rising_edges(data["time"], data["v(a)"], 0.5)
    fall = falling_edges(data["time"], data["v(a)"], 0.5)
    expected_rise = period + angle / (2 * np.pi) * period + np.array([0.0, period])
    expected_fall = (np.pi - angle) / (2 * np.pi) * period + np.array([0.0, period])
    print(f"rising {rise * 1e9} ns, falling {fall * 1e9} ns")
    assert rise == pytest.approx(expected_rise, abs=30e-12)
    assert fall == pytest.approx(expected_fall, abs=30e-12)


def test_wrdata_case_clock_duty():
    data = read_wrdata(WRDATA, ["v(clk)"])
    rise = rising_edges(data["time"], data["v(clk)"], 0.9)
    fall = falling_edges(data["time"], data["v(clk)"], 0.9)
    duty = (fall[0] - rise[0]) / (rise[1] - rise[0])
    print(f"clock rises {rise * 1e9} ns, falls {fall * 1e9} ns, duty {duty:.4f}")
    assert rise == pytest.approx([2.05e-9, 22.05e-9], abs=1e-14)
    assert fall == pytest.approx([8.15e-9, 28.15e-9], abs=1e-14)
    assert duty == pytest.approx(0.305, abs=1e-6)


def test_wrdata_case_power():
    data = read_wrdata(WRDATA, ["i(vdd)"])
    power = mean_power_mw(data["time"], data["i(vdd)"], 1.8, 5e-9, 35e-9)
    print(f"power {power:.4f} mW")
    assert power == pytest.approx(1.8, rel=1e-9)


# Broken files

GOOD = WRDATA.read_text()
LINES = GOOD.splitlines(keepends=True)


def swap_field(line, column, text):
    fields = line.split()
    fields[column] = text
    return " " + "  ".join(fields) + " \n"


BROKEN = {
    "empty": "",
    "blank": "\n\n",
    "header only": LINES[0],
    "one row": "".join(LINES[:2]),
    "truncated mid row": GOOD[: len(GOOD) - 30],
    "truncated in last number": GOOD[: len(GOOD) - 8],
    "short row": "".join(LINES[:10]) + " 1.0e-9  0.5\n" + "".join(LINES[10:]),
    "garbled number": "".join(LINES[:5]) + swap_field(LINES[5], 2, "0.4x5") + "".join(LINES[6:]),
    "nan": "".join(LINES[:5]) + swap_field(LINES[5], 1, "nan") + "".join(LINES[6:]),
    "time backwards": "".join(LINES[:5]) + LINES[6] + LINES[5] + "".join(LINES[7:]),
    "time repeated": "".join(LINES[:6]) + LINES[5] + "".join(LINES[6:]),
    "no header": "".join(LINES[1:]),
    "repeated name": " time v(a) time v(clk)\n" + "".join(LINES[1:]),
    "binary": "\x00\x01\x02garbage\n",
}


@pytest.mark.parametrize("name", sorted(BROKEN))
def test_wrdata_broken_file_raises(tmp_path, name):
    path = tmp_path / "broken.txt"
    path.write_text(BROKEN[name])
    print(f"broken file: {name}")
    with pytest.raises(MeasureError):
        read_wrdata(path, ["v(a)"])


def test_wrdata_missing_file_raises(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        read_wrdata(tmp_path / "absent.txt", ["v(a)"])


def test_wrdata_missing_vector_raises():
    with pytest.raises(MeasureError, match="no vector v\\(out\\)"):
        read_wrdata(WRDATA, ["v(a)", "v(out)"])


# Edges and frequency

def test_sine_frequency_and_edge_order():
    frequency = 37e6
    t = np.linspace(0, 1e-6, 200001)
    v = 0.9 + 0.8 * np.sin(2 * np.pi * frequency * t)
    rise = rising_edges(t, v, 0.9)
    fall = falling_edges(t, v, 0.9)
    cycles = period_frequency(rise)
    print(f"{len(rise)} rising edges, mean {np.mean(cycles) / 1e6:.6f} MHz")
    assert len(rise) == 36
    assert rise[0] == pytest.approx(1 / frequency, rel=1e-6)
    assert fall[0] == pytest.approx(0.5 / frequency, rel=1e-6)
    assert cycles == pytest.approx(frequency, rel=1e-6)


def test_square_wave_duty():
    # 25 % duty at 100 MHz with 100 ps edges, thresholds at mid swing
    period = 10e-9
    corners = []
    for k in range(10):
        start = k * period + 1e-9
        corners += [(start, 0.0), (start + 100e-12, 1.8),
                    (start + 2.5e-9, 1.8), (start + 2.6e-9, 0.0)]
    t, v = (np.array(values) for values in zip(*corners))
    rise = rising_edges(t, v, 0.9)
    fall = falling_edges(t, v, 0.9)
    duty = np.mean(fall - rise) / period
    print(f"rising {len(rise)}, falling {len(fall)}, duty {duty:.4f}")
    assert len(rise) == len(fall) == 10
    assert rise[0] == pytest.approx(1.05e-9, abs=1e-15)
    assert duty == pytest.approx(0.25, abs=1e-9)


def test_edges_reject_bad_waveform():
    with pytest.raises(MeasureError):
        rising_edges([0.0, 1.0, 1.0], [0.0, 1.0, 0.0], 0.5)
    with pytest.raises(MeasureError):
        rising_edges([0.0, 1.0], [0.0, np.nan], 0.5)


@pytest.mark.parametrize("step_ppm", [150.0, -80.0])
def test_frequency_error_after_step(step_ppm):
    f_target = 800e6
    edges = stepped_edges(f_target, f_target * (1 + step_ppm * 1e-6), 1e-6, 3e-6)
    before = frequency_error_ppm(edges, f_target, 0.1e-6, 0.9e-6)
    after = frequency_error_ppm(edges, f_target, 1.5e-6, 3e-6)
    print(f"step {step_ppm:+.0f} ppm: before {before:+.4f} ppm, after {after:+.4f} ppm")
    assert before == pytest.approx(0.0, abs=0.01)
    assert after == pytest.approx(step_ppm, abs=0.01)


def test_frequency_error_needs_two_edges():
    edges = np.arange(10) * 1.25e-9
    with pytest.raises(MeasureError):
        frequency_error_ppm(edges, 800e6, 2.6e-9, 3.7e-9)


@pytest.mark.parametrize("step_ppm", [200.0, -120.0])
def test_cycle_frequency_error_step(step_ppm):
    # Step in the middle of the reference cycle from 1.00 us to 1.02 us
    f_target = 800e6
    edges = stepped_edges(f_target, f_target * (1 + step_ppm * 1e-6), 1.01e-6, 2e-6)
    reference = np.arange(0.1e-6, 1.9e-6, 20e-9)
    middle, error = cycle_frequency_error(edges, reference, f_target)
    straddle = int(np.argmin(np.abs(middle - 1.01e-6)))
    print(f"step {step_ppm:+.0f} ppm: {len(error)} cycles, "
          f"before {error[straddle - 1]:+.3f}, straddle {error[straddle]:+.3f}, "
          f"after {error[straddle + 1]:+.3f} ppm")
    assert np.all(np.abs(error[:straddle]) < 0.01)
    assert error[straddle + 1:] == pytest.approx(step_ppm, abs=0.01)
    assert error[straddle] == pytest.approx(step_ppm / 2, abs=0.1 * abs(step_ppm))


def test_reference_cycle_frequency_counts_fraction():
    # 16.25 oscillator cycles in every 20 ns reference cycle
    edges = np.arange(2000) / 812.5e6
    reference = 3e-9 + np.arange(50) * 20e-9
    middle, frequency = reference_cycle_frequency(edges, reference)
    print(f"{len(frequency)} cycles at {np.mean(frequency) / 1e6:.4f} MHz")
    assert frequency == pytest.approx(812.5e6, rel=1e-9)
    assert middle[0] == pytest.approx(13e-9)


def test_largest_difference_both_orders():
    t = np.linspace(0, 1e-6, 401)
    t2 = np.linspace(0, 1.2e-6, 97)
    first = 1 - np.exp(-t / 200e-9)
    second = 1.1 * (1 - np.exp(-t2 / 200e-9))
    forward = largest_difference_pct(t, first, t2, second)
    backward = largest_difference_pct(t2, second, t, first)
    peak = 1 - np.exp(-5)
    print(f"difference {forward:.3f} % of the first, {backward:.3f} % of the second")
    assert forward == pytest.approx(10.0, abs=0.05)
    assert backward == pytest.approx(10.0 * peak / (1.1 * (1 - np.exp(-6))), abs=0.05)


def test_largest_difference_needs_overlap():
    with pytest.raises(MeasureError):
        largest_difference_pct([0.0, 1.0], [1.0, 1.0], [2.0, 3.0], [1.0, 1.0])


# Supply power

def test_mean_power_both_signs():
    # 2 mA drawn for half the window and 1 mA for the rest, so 1.5 mA mean
    t = np.array([0.0, 10e-9, 10.001e-9, 20e-9, 30e-9])
    drawn = np.array([2e-3, 2e-3, 1e-3, 1e-3, 1e-3])
    delivering = mean_power_mw(t, -drawn, 1.8, 0.0, 20e-9)
    absorbing = mean_power_mw(t, drawn, 1.8, 0.0, 20e-9)
    print(f"delivering supply {delivering:.4f} mW, absorbing supply {absorbing:.4f} mW")
    assert delivering == pytest.approx(1.8 * 1.5, rel=1e-3)
    assert absorbing == pytest.approx(-1.8 * 1.5, rel=1e-3)


def test_mean_power_partial_window():
    # Window from 5 ns to 15 ns takes half of each level
    t = np.array([0.0, 10e-9, 10e-9 + 1e-15, 20e-9])
    current = -np.array([4e-3, 4e-3, 2e-3, 2e-3])
    power = mean_power_mw(t, current, 1.5, 5e-9, 15e-9)
    print(f"window power {power:.4f} mW")
    assert power == pytest.approx(1.5 * 3.0, rel=1e-6)


def test_mean_power_window_outside_record():
    t = np.array([0.0, 10e-9])
    with pytest.raises(MeasureError):
        mean_power_mw(t, [-1e-3, -1e-3], 1.8, 5e-9, 20e-9)
    with pytest.raises(MeasureError):
        mean_power_mw(t, [-1e-3, -1e-3], 1.8, 8e-9, 2e-9)


@pytest.mark.parametrize("offset_ppm", [+80.0, -35.0])
def test_fitted_frequency_error_ignores_ripple(offset_ppm):
    print(f"fitted frequency at {offset_ppm:+} ppm with 40 ps of phase ripple")
    f_target = 50e6
    frequency = f_target * (1 + offset_ppm * 1e-6)
    count = np.arange(60)
    ripple = 40e-12 * np.sin(2 * np.pi * count / 7.3)
    edges = count * 16 / (16 * frequency) + ripple
    fitted = fitted_frequency_error_ppm(edges, f_target, 0, 2e-6)
    ends = frequency_error_ppm(edges, f_target, 0, 2e-6)
    assert fitted == pytest.approx(offset_ppm, abs=10)
    assert abs(ends - offset_ppm) > abs(fitted - offset_ppm)


def test_fitted_frequency_counts_cycles_per_edge():
    print("a divide-by-16 clock gives the oscillator's frequency")
    f_vco = 800.4e6
    edges = np.arange(50) * 16 / f_vco
    assert fitted_frequency_error_ppm(edges, 800e6, 0, 1e-6, cycles_per_edge=16) == pytest.approx(500, abs=0.01)
    assert fitted_frequency_error_ppm(edges, 800e6, 0, 1e-6) == pytest.approx(-937500, rel=1e-3)


def test_fitted_frequency_needs_three_edges():
    print("fewer than three edges in the window must raise")
    with pytest.raises(MeasureError):
        fitted_frequency_error_ppm([0.0, 1e-8, 2e-8], 50e6, 5e-9, 3e-8)
