# Tuning table tests

import numpy as np
import pytest

from fnpll.tuning import (
    TuningError,
    band_range,
    choose_band,
    frequency_span,
    gain_at,
    check_sweep,
    least_overlap,
    power_at,
    read_pushing,
    read_table,
    supply_pushing,
    sweep_line,
)

HEADER = "band,vctrl,f_hz,power_w"


def write_table(path, rows, header=HEADER):
    lines = [header] + [",".join(f"{value:.9g}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def linear_rows(starts, width=0.25, slope_power=1e-3, first=0):
    """Bands whose frequency rises linearly from start by width x start over 0.5 to 1.3 V."""
    rows = []
    for band, start in enumerate(starts, start=first):
        for vctrl in (0.5, 0.9, 1.3):
            freq = start * (1 + width * (vctrl - 0.5) / 0.8)
            rows.append((band, vctrl, freq, slope_power * vctrl))
    return rows


# Known answers

def test_span_and_overlap_known(tmp_path):
    # spans 400-500, 450-562.5, 500-625 MHz
    table = read_table(write_table(tmp_path / "tuning.csv", linear_rows([400e6, 450e6, 500e6])))
    low, high = frequency_span(table)
    overlap, band = least_overlap(table)
    print(f"span {low / 1e6:.1f} to {high / 1e6:.1f} MHz, overlap {overlap:.2f} % above band {band}")
    assert low == pytest.approx(400e6, rel=1e-9)
    assert high == pytest.approx(625e6, rel=1e-9)
    # 500 - 450 over 100, and 562.5 - 500 over 112.5
    assert overlap == pytest.approx(50.0, rel=1e-9)
    assert band == 0


def test_range_interpolates_window_ends(tmp_path):
    rows = [(0, 0.4, 300e6), (0, 1.0, 420e6), (0, 1.4, 500e6)]
    table = read_table(write_table(tmp_path / "tuning.csv", rows, "band,vctrl,f_hz"))
    low, high = band_range(table[0])
    print(f"band 0 from {low / 1e6:.1f} to {high / 1e6:.1f} MHz")
    assert low == pytest.approx(320e6, rel=1e-9)
    assert high == pytest.approx(480e6, rel=1e-9)


def test_rows_in_any_order(tmp_path):
    rows = linear_rows([400e6, 450e6])
    table = read_table(write_table(tmp_path / "tuning.csv", rows[::-1]))
    assert list(table[1]["vctrl"]) == [0.5, 0.9, 1.3]
    assert frequency_span(table) == pytest.approx((400e6, 562.5e6), rel=1e-9)


# Worst cases in both orders

@pytest.mark.parametrize("starts, worst_band", [
    ([400e6, 480e6, 500e6], 0),   # 20 % then 83.3 %
    ([400e6, 420e6, 500e6], 1),   # 80 % then 23.8 %
])
def test_least_overlap_picks_worst_pair(tmp_path, starts, worst_band):
    table = read_table(write_table(tmp_path / "tuning.csv", linear_rows(starts)))
    overlap, band = least_overlap(table)
    spans = [band_range(table[index]) for index in range(3)]
    expected = min(
        100 * (min(spans[i][1], spans[i + 1][1]) - max(spans[i][0], spans[i + 1][0]))
        / min(spans[i][1] - spans[i][0], spans[i + 1][1] - spans[i + 1][0])
        for i in range(2))
    print(f"least overlap {overlap:.2f} % above band {band}")
    assert band == worst_band
    assert overlap == pytest.approx(expected, rel=1e-9)
    assert overlap < 25


def test_gap_gives_negative_overlap(tmp_path):
    table = read_table(write_table(tmp_path / "tuning.csv", linear_rows([400e6, 600e6])))
    overlap, _ = least_overlap(table)
    # band 0 ends at 500, band 1 starts at 600, narrower span is 100 MHz
    assert overlap == pytest.approx(-100.0, rel=1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_span_takes_extremes_from_any_band(tmp_path, order):
    # band 1 holds both the lowest and the highest frequency
    starts = [500e6, 300e6, 520e6][::order]
    table = read_table(write_table(tmp_path / "tuning.csv", linear_rows(starts, width=1.0)))
    low, high = frequency_span(table)
    assert low == pytest.approx(300e6, rel=1e-9)
    assert high == pytest.approx(1040e6, rel=1e-9)


# Band choice

@pytest.mark.parametrize("starts, chosen", [
    ([700e6, 760e6], 0),   # 800 MHz at 0.957 V in band 0, 0.668 V in band 1
    ([760e6, 700e6], 1),
])
def test_choose_band_prefers_centre(tmp_path, starts, chosen):
    table = read_table(write_table(tmp_path / "tuning.csv", linear_rows(starts)))
    band, vctrl = choose_band(table, 800e6)
    start = starts[chosen]
    expected = 0.5 + 0.8 * (800e6 / start - 1) / 0.25
    print(f"800 MHz on band {band} at {vctrl:.4f} V")
    assert band == chosen
    assert vctrl == pytest.approx(expected, rel=1e-9)


def test_choose_band_below_centre(tmp_path):
    # 800 MHz at 1.238 V in band 0 and 0.760 V in band 1
    table = read_table(write_table(tmp_path / "tuning.csv", linear_rows([650e6, 740e6])))
    band, vctrl = choose_band(table, 800e6)
    assert band == 1
    assert vctrl == pytest.approx(0.5 + 0.8 * (800 / 740 - 1) / 0.25, rel=1e-9)


def test_choose_band_out_of_range_fails(tmp_path):
    table = read_table(write_table(tmp_path / "tuning.csv", linear_rows([400e6, 450e6])))
    with pytest.raises(TuningError, match="no band"):
        choose_band(table, 800e6)
    with pytest.raises(TuningError, match="no band"):
        choose_band(table, 300e6)


# Narrowed sweeps

def test_sweep_line_runs_fastest_first():
    assert sweep_line(range(6, 14)) == "foreach band 13 12 11 10 9 8 7 6"


def test_narrowed_table_starts_at_its_first_band(tmp_path):
    path = write_table(tmp_path / "tuning.csv", linear_rows([600e6, 660e6, 726e6], first=6))
    assert sorted(read_table(path, first_band=6)) == [6, 7, 8]
    with pytest.raises(TuningError, match="from 0"):
        read_table(path)


@pytest.mark.parametrize("target, band", [(760e6, 7), (640e6, None), (880e6, None)])
def test_check_sweep_needs_a_band_on_each_side(tmp_path, target, band):
    # Bands 6 to 8 start at 600, 660 and 726 MHz and rise by 25 % over the window
    table = read_table(write_table(tmp_path / "tuning.csv", linear_rows([600e6, 660e6, 726e6], first=6)), first_band=6)
    if band is None:
        with pytest.raises(TuningError, match="edge of the bands swept"):
            check_sweep(table, target)
    else:
        assert check_sweep(table, target) == band


def test_check_sweep_takes_the_bank_ends(tmp_path):
    # Band 0 is the bank's own end, so nothing lies beyond it
    table = read_table(write_table(tmp_path / "tuning.csv", linear_rows([600e6, 660e6])))
    assert check_sweep(table, 640e6) == 0


def test_gain_and_power_at_target(tmp_path):
    table = read_table(write_table(tmp_path / "tuning.csv", linear_rows([700e6], slope_power=2e-3)))
    band, vctrl = choose_band(table, 800e6)
    gain = gain_at(table, 800e6)
    power = power_at(table, 800e6)
    print(f"band {band}, {vctrl:.4f} V, {gain / 1e6:.2f} MHz/V, {power * 1e3:.4f} mW")
    assert gain == pytest.approx(0.25 * 700e6 / 0.8, rel=1e-9)
    assert power == pytest.approx(2e-3 * vctrl, rel=1e-9)


def test_power_needs_column(tmp_path):
    rows = [row[:3] for row in linear_rows([700e6])]
    table = read_table(write_table(tmp_path / "tuning.csv", rows, "band,vctrl,f_hz"))
    with pytest.raises(TuningError, match="power_w"):
        power_at(table, 800e6)


# Missing or garbled tables

def test_missing_file_fails(tmp_path):
    with pytest.raises(TuningError, match="no such file"):
        read_table(tmp_path / "tuning.csv")


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("band,vctrl,f_hz\n", "no data rows"),
    ("band,vctrl,freq\n0,0.5,1e8\n0,1.3,2e8\n", "header"),
    ("vctrl,band,f_hz\n0.5,0,1e8\n1.3,0,2e8\n", "header"),
    ("band,vctrl,f_hz\n0,0.5,1e8\n0,1.3\n", "fields"),
    ("band,vctrl,f_hz\n0,0.5,1e8\n0,1.3,abc\n", "non-numeric"),
    ("band,vctrl,f_hz\n0,0.5,1e8\n0,1.3,nan\n", "non-finite"),
    ("band,vctrl,f_hz\n0,0.5,1e8\n0,1.3,0\n", "did not oscillate"),
    ("band,vctrl,f_hz\n0.5,0.5,1e8\n0.5,1.3,2e8\n", "not a band number"),
    ("band,vctrl,f_hz\n0,0.5,1e8\n", "two or more"),
    ("band,vctrl,f_hz\n0,0.5,1e8\n0,0.5,2e8\n", "two or more"),
    ("band,vctrl,f_hz\n0,0.5,2e8\n0,1.3,1e8\n", "does not rise"),
    ("band,vctrl,f_hz\n0,0.5,1e8\n0,1.3,2e8\n2,0.5,1e8\n2,1.3,2e8\n", "without a gap"),
])
def test_garbled_table_fails(tmp_path, text, message):
    path = tmp_path / "tuning.csv"
    path.write_text(text)
    with pytest.raises(TuningError, match=message):
        read_table(path)


def test_window_not_covered_fails(tmp_path):
    rows = [(0, 0.6, 1e8), (0, 1.3, 2e8)]
    table = read_table(write_table(tmp_path / "tuning.csv", rows, "band,vctrl,f_hz"))
    with pytest.raises(TuningError, match="do not cover"):
        frequency_span(table)


def test_ngspice_number_format(tmp_path):
    path = tmp_path / "tuning.csv"
    path.write_text("band,vctrl,f_hz,power_w\n0,0.5,3.22908E+08,0.00218522\n0,1.3,4.12939E+08,0.00296649\n")
    table = read_table(path)
    assert np.allclose(table[0]["f_hz"], [3.22908e8, 4.12939e8])


# Supply pushing

PUSHING_HEADER = "band,vctrl,vdd,f_hz"


def pushing_rows(slope, supplies=(1.75, 1.85), band=9, vctrl=0.873, f_mid=800e6):
    return [(band, vctrl, vdd, f_mid + slope * (vdd - 1.8)) for vdd in supplies]


@pytest.mark.parametrize("slope", [120e6, -45e6])
def test_pushing_known_slope(tmp_path, slope):
    path = write_table(tmp_path / "pushing.csv", pushing_rows(slope), PUSHING_HEADER)
    band, vctrl, vdd, freq = read_pushing(path)
    pushing = supply_pushing(vdd, freq)
    print(f"band {band} at {vctrl} V: {pushing / 1e6:.2f} MHz/V")
    assert (band, vctrl) == (9, 0.873)
    assert pushing == pytest.approx(slope, rel=1e-6)


def test_pushing_rows_in_any_order(tmp_path):
    rows = pushing_rows(200e6, supplies=(1.85, 1.75, 1.80))
    _, _, vdd, freq = read_pushing(write_table(tmp_path / "pushing.csv", rows, PUSHING_HEADER))
    assert list(vdd) == [1.75, 1.80, 1.85]
    assert supply_pushing(vdd, freq) == pytest.approx(200e6, rel=1e-6)


def test_pushing_needs_distinct_supplies():
    with pytest.raises(TuningError, match="distinct"):
        supply_pushing([1.8, 1.8], [800e6, 810e6])
    with pytest.raises(TuningError, match="two or more"):
        supply_pushing([1.8], [800e6])


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("band,vctrl,f_hz\n9,0.9,8e8\n9,0.9,8.1e8\n", "header"),
    ("band,vctrl,vdd,f_hz\n9,0.9,1.75,8e8\n", "two or more"),
    ("band,vctrl,vdd,f_hz\n9,0.9,1.75,8e8\n9,0.9,1.85\n", "fields"),
    ("band,vctrl,vdd,f_hz\n9,0.9,1.75,8e8\n9,0.9,1.85,x\n", "non-numeric"),
    ("band,vctrl,vdd,f_hz\n9,0.9,1.75,8e8\n9,0.9,1.85,0\n", "no oscillation"),
    ("band,vctrl,vdd,f_hz\n9,0.9,1.75,8e8\n10,0.9,1.85,8.1e8\n", "more than one"),
    ("band,vctrl,vdd,f_hz\n9,0.9,1.75,8e8\n9,0.95,1.85,8.1e8\n", "more than one"),
    ("band,vctrl,vdd,f_hz\n9,0.9,1.75,8e8\n9,0.9,1.75,8.1e8\n", "distinct"),
])
def test_garbled_pushing_fails(tmp_path, text, message):
    path = tmp_path / "pushing.csv"
    path.write_text(text)
    with pytest.raises(TuningError, match=message):
        read_pushing(path)


def test_missing_pushing_fails(tmp_path):
    with pytest.raises(TuningError, match="no such file"):
        read_pushing(tmp_path / "pushing.csv")
