# Pump current at every code and out level, and the loop's delay

import numpy as np
import pytest

from fnpll import loopfit, pulsed


def table(bend=0.0, shares=(0.95, 1.0, 1.05)):
    slopes = {}
    for level, share in zip(loopfit.LEVELS, shares):
        for code in (9, 15):
            slopes[(level, code)] = 10e-6 * (code + 1) * share
    for code in loopfit.LINE_CODES:
        slopes[(0.9, code)] = 10e-6 * (code + 1) * (1 + bend)
    return loopfit.PumpTable({9: 101e-6, 15: 162e-6}, slopes)


# Plans

def test_peaking_runs_levels_and_codes():
    runs = dict(loopfit.peaking_runs())
    assert sorted(runs) == list(loopfit.LEVELS)
    codes = {level: {entry["code"] for entry in steps if entry["kind"] == "pump"} for level, steps in runs.items()}
    assert codes[0.9] == {9, 11, 13, 15}
    assert codes[0.5] == codes[1.3] == {9, 15}
    assert any(entry["kind"] == "dac" for entry in runs[0.9])
    assert not any(entry["kind"] == "dac" for entry in runs[0.5])


def test_slope_of_reads_the_slope_steps():
    steps = dict(loopfit.peaking_runs())[0.5]
    planned = np.array([entry["error"] for entry in steps]) * 1e-12
    up, down = 150e-6, 160e-6
    charges = np.where(planned >= 0, up * planned, down * planned) - 4e-15
    assert loopfit.slope_of(steps, planned, charges, 15) == pytest.approx(155e-6, rel=1e-9)


# Table

def test_table_keeps_the_full_fits_at_their_codes():
    pumps = table()
    assert pumps.current(9, 0.9) == pytest.approx(101e-6, rel=1e-12)
    assert pumps.current(15, 0.9) == pytest.approx(162e-6, rel=1e-12)
    assert pumps.line_departure() == pytest.approx(0, abs=1e-12)


def test_table_follows_out_on_a_parabola():
    pumps = table(shares=(0.95, 1.0, 1.05))
    assert pumps.current(15, 1.3) == pytest.approx(162e-6 * 1.05, rel=1e-9)
    assert pumps.current(15, 0.5) == pytest.approx(162e-6 * 0.95, rel=1e-9)
    assert pumps.current(15, 1.1) == pytest.approx(162e-6 * 1.025, rel=1e-9)


def test_table_carries_a_bend_between_the_codes():
    pumps = table(bend=0.03)
    print(f"line departure {100 * pumps.line_departure():.2f} %")
    assert pumps.line_departure() == pytest.approx(0.03, rel=1e-6)
    straight = table()
    assert pumps.current(13, 0.9) > straight.current(13, 0.9) * 1.02


@pytest.mark.parametrize("code", [8, 16])
def test_table_refuses_codes_outside_the_fits(code):
    with pytest.raises(loopfit.FitError):
        table().current(code, 0.9)


# Delay

def pulse_record(steps, delay, current=160e-6, overlap=(250e-12, 30e-6)):
    # Up and down pulses of each step, the reset's overlap with a standing imbalance
    period = 20e-9
    time = np.arange(0, (len(steps) + 1) * period, 1e-12)
    wave = np.zeros_like(time)
    ref_edges = 5e-9 + period * np.arange(len(steps))
    div_edges = ref_edges + np.array([entry["error"] for entry in steps]) * 1e-12
    for ref, div in zip(ref_edges, div_edges):
        start, stop = min(ref, div) + delay, max(ref, div) + delay
        sign = 1 if div >= ref else -1
        wave += sign * current * ((time >= start) & (time < stop))
        wave -= overlap[1] * ((time >= stop) & (time < stop + overlap[0]))
    return time, wave, ref_edges, div_edges


def test_charge_delay_recovers_the_delay():
    steps = dict(loopfit.peaking_runs())[0.9]
    time, wave, ref_edges, div_edges = pulse_record(steps, 180e-12)
    delay, delays = loopfit.charge_delay(time, wave, ref_edges, div_edges, steps)
    print(f"delay {delay * 1e12:.2f} ps from {', '.join(f'{value * 1e12:.2f}' for value in delays)}")
    assert len(delays) == 8
    assert delay == pytest.approx(180e-12, abs=10e-12)


def test_charge_delay_needs_its_steps():
    steps = [pulsed.step("pump", 9, error=0)] * 4
    time, wave, ref_edges, div_edges = pulse_record(steps, 100e-12)
    with pytest.raises(loopfit.FitError):
        loopfit.charge_delay(time, wave, ref_edges, div_edges, steps)


def write_divider(path, latency, edges=45, ratio=13, period=1.5385e-9):
    time = np.arange(0, edges * period, 5e-12)
    clock = 1.8 * ((time % period) < 0.5 * period)
    counts = np.floor(time / period)
    out = np.zeros_like(time)
    for k in range(3, edges, ratio):
        out += 1.8 * ((time >= k * period + latency) & (time < k * period + latency + 3 * period))
    path.write_text(" time v(clkp) v(out)\n" + "".join(f" {t:.6e} {c:.4f} {o:.4f}\n" for t, c, o in zip(time, clock, out)))
    return counts


def test_divider_latency_known(tmp_path):
    path = tmp_path / "divider_latency.txt"
    write_divider(path, 420e-12)
    assert loopfit.divider_latency(path, 1.8) == pytest.approx(420e-12, abs=6e-12)


def test_divider_latency_too_few_edges_fails(tmp_path):
    path = tmp_path / "divider_latency.txt"
    write_divider(path, 420e-12, edges=20)
    with pytest.raises(loopfit.FitError):
        loopfit.divider_latency(path, 1.8)
