# Linear loop tests

import math
from collections import namedtuple
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from fnpll.linear import (
    Filter,
    LinearError,
    Loop,
    bandwidth_hz,
    clip_share,
    closed_loop,
    continuous_bandwidth_hz,
    continuous_peaking_db,
    crossover_hz,
    error_after,
    fit_filter,
    frequency_error,
    frequency_step,
    mash_phase_error,
    open_loop,
    oscillator_transfer,
    peaking_db,
    phase_margin_deg,
    phase_settling_time,
    phase_step,
    phase_step_frequency_error,
    pump_current_for_code,
    pump_table_codes,
    pump_table_word,
    pump_transfer,
    r1_transfer,
    r3_transfer,
    read_filter_sweep,
    reference_transfer,
    sampled_open_loop,
    settling_time,
    spread_peaking_db,
    steadiest_code,
    worst_peaking,
)

R1, C1 = 7e3, 120e-12
TAU = R1 * C1
# C2 and C3 small enough that the loop is second order to 1 part in 10^4
TINY = 1e-18


def second_order(icp=130e-6, kvco=143e6, ratio=13, f_ref=50e6):
    return Loop(Filter(R1, C1, TINY, 1.0, TINY), icp=icp, kvco=kvco, ratio=ratio, f_ref=f_ref)


def gain_constant(loop):
    # K of K (1 + s tau) / s^2
    return loop.icp * loop.kvco / (loop.ratio * C1)


def third_order(**changes):
    fields = dict(filter=Filter(7e3, 120e-12, 2.5e-12, 6e3, 1e-12), icp=130e-6, kvco=143e6, ratio=13)
    fields.update(changes)
    return Loop(**fields)


# Known answers

def test_second_order_crossover_and_margin():
    loop = second_order()
    k = gain_constant(loop)
    omega_squared = 0.5 * (k ** 2 * TAU ** 2 + math.sqrt(k ** 4 * TAU ** 4 + 4 * k ** 2))
    crossover = math.sqrt(omega_squared) / (2 * math.pi)
    margin = math.degrees(math.atan(math.sqrt(omega_squared) * TAU))
    print(f"crossover {crossover_hz(loop) / 1e6:.4f} MHz against {crossover / 1e6:.4f}, "
          f"margin {phase_margin_deg(loop):.3f} against {margin:.3f} deg")
    assert crossover_hz(loop) == pytest.approx(crossover, rel=1e-4)
    assert phase_margin_deg(loop) == pytest.approx(margin, abs=0.02)


def test_second_order_bandwidth():
    loop = second_order()
    omega_n = math.sqrt(gain_constant(loop))
    zeta = TAU * omega_n / 2
    a = 2 * zeta ** 2 + 1
    expected = omega_n * math.sqrt(a + math.sqrt(a ** 2 + 1)) / (2 * math.pi)
    print(f"continuous bandwidth {continuous_bandwidth_hz(loop, delay=0) / 1e6:.4f} MHz "
          f"against {expected / 1e6:.4f}")
    assert continuous_bandwidth_hz(loop, delay=0) == pytest.approx(expected, rel=1e-3)


def test_sampled_loop_at_half_rate_matches_gardner():
    # At z = -1 the sampled second-order loop is -K T (T + 2 tau) / 4, the edge of Gardner's limit
    loop = second_order()
    k, period = gain_constant(loop), loop.period
    expected = -k * period * (period + 2 * TAU) / 4
    value = sampled_open_loop(loop, 0.5 * loop.f_ref)
    print(f"L(-1) = {value.real:.5f}{value.imag:+.1e}j against {expected:.5f}")
    assert value.real == pytest.approx(expected, rel=1e-3)
    assert abs(value.imag) < 1e-3 * abs(expected)


def test_sampled_loop_unstable_past_gardner_limit():
    base = second_order()
    limit = 4 / (base.period * (base.period + 2 * TAU))
    scale = limit / gain_constant(base)
    print(f"Gardner limit at {scale:.2f} times the pump current")
    below = base.scaled(icp=base.icp * scale * 0.95)
    above = base.scaled(icp=base.icp * scale * 1.05)
    assert abs(1 + sampled_open_loop(below, 0.5 * below.f_ref)) > 0
    assert (1 + sampled_open_loop(below, 0.5 * below.f_ref)).real > 0
    assert (1 + sampled_open_loop(above, 0.5 * above.f_ref)).real < 0
    # Below the limit the phase error must die out, above it must grow
    assert np.max(np.abs(phase_step(below, 3000)[-100:])) < 1e-3
    assert np.max(np.abs(phase_step(above, 3000)[-100:])) > 1


def test_sampled_tends_to_continuous():
    differences = []
    for f_ref in (50e6, 500e6, 5e9):
        loop = third_order(f_ref=f_ref)
        sampled = peaking_db(loop)[0]
        continuous = continuous_peaking_db(loop, delay=0)[0]
        differences.append(abs(sampled - continuous))
        print(f"f_ref {f_ref / 1e6:g} MHz: sampled {sampled:.4f} dB, continuous {continuous:.4f} dB, "
              f"bandwidth {bandwidth_hz(loop) / 1e6:.4f} against {continuous_bandwidth_hz(loop, 0) / 1e6:.4f} MHz")
    assert differences[0] > differences[1] > differences[2]
    assert differences[2] < 1e-3
    loop = third_order(f_ref=5e9)
    assert bandwidth_hz(loop) == pytest.approx(continuous_bandwidth_hz(loop, 0), rel=1e-3)


def test_delay_adds_phase_lag():
    loop = third_order()
    f = 1.5e6
    lag = np.angle(open_loop(loop, f)) - np.angle(open_loop(loop, f, delay=10e-9))
    print(f"10 ns at 1.5 MHz lags {np.degrees(lag):.3f} deg")
    assert np.degrees(lag) == pytest.approx(5.4, abs=1e-9)


def test_charge_delay_in_sampled_loop():
    # A charge one whole period late multiplies the sampled loop by 1/z
    loop = third_order()
    late = loop.scaled(delay=loop.period)
    f = 2e6
    z = np.exp(2j * np.pi * f * loop.period)
    assert sampled_open_loop(late, f) == pytest.approx(sampled_open_loop(loop, f) / z, rel=1e-9)


def test_closed_loop_unity_at_low_frequency():
    loop = third_order()
    value = closed_loop(loop, 100.0)
    print(f"closed loop at 100 Hz {abs(value):.9f}")
    assert abs(value) == pytest.approx(1, abs=1e-6)


def test_frequency_step_settles_to_one():
    loop = third_order()
    response = frequency_step(loop, 1000)
    print(f"frequency step: {response[0]:.4f} after one cycle, {response[-1]:.6f} after 1000")
    assert response[0] == pytest.approx(0, abs=1e-12)
    assert response[-1] == pytest.approx(1, abs=1e-4)
    time = settling_time(loop, -0.02, 100e-6)
    print(f"settling of a -0.02 ratio step to 100 ppm: {time * 1e6:.3f} us")
    assert 0 < time < 2e-6


# Noise transfers

def test_low_offset_limits():
    loop = third_order()
    f = 100.0
    print(f"at 100 Hz: reference {abs(reference_transfer(loop, f)):.6f}, "
          f"pump {abs(pump_transfer(loop, f)):.1f} rad/A, oscillator {abs(oscillator_transfer(loop, f)):.2e}")
    assert abs(reference_transfer(loop, f)) == pytest.approx(loop.ratio, rel=1e-5)
    # Within 1 %, because the sampled loop's images shift the low-offset gain slightly
    assert abs(pump_transfer(loop, f)) == pytest.approx(2 * np.pi * loop.ratio / loop.icp, rel=0.01)
    assert abs(oscillator_transfer(loop, f)) < 1e-6
    assert abs(r1_transfer(loop, f)) < 1e-3 * abs(pump_transfer(loop, f)) * 1e-3


def test_high_offset_limits():
    loop = third_order()
    f = 20e6
    assert abs(oscillator_transfer(loop, f)) == pytest.approx(1, abs=0.05)
    assert abs(reference_transfer(loop, f)) < 0.1 * loop.ratio


def test_resistor_transfers_match_node_analysis():
    # Each source alone, with the loop open, moves vctrl as the node equations say
    loop = third_order()
    flt = loop.filter
    for f in (1e5, 2e6, 15e6):
        s = 2j * np.pi * f
        free_running = 2 * np.pi * loop.kvco / s
        admittance = flt.admittance(s)
        through_r1 = 1 / (flt.zero_branch(s) * admittance * (1 + s * flt.r3 * flt.c3))
        through_r3 = (1 - 1 / (flt.pole_branch(s) * admittance)) / (1 + s * flt.r3 * flt.c3)
        closed = oscillator_transfer(loop, f)
        assert r1_transfer(loop, f) == pytest.approx(free_running * through_r1 * closed, rel=1e-9)
        assert r3_transfer(loop, f) == pytest.approx(free_running * through_r3 * closed, rel=1e-9)
    print("R1 and R3 transfers agree with the node equations")


def test_factor_of_two_in_pump_current():
    loop = third_order()
    double = loop.scaled(icp=2 * loop.icp)
    f = 100.0
    ratio = abs(pump_transfer(loop, f)) / abs(pump_transfer(double, f))
    print(f"doubling the pump halves its low-offset transfer: ratio {ratio:.6f}")
    assert ratio == pytest.approx(2, rel=0.01)
    assert crossover_hz(double) > 1.5 * crossover_hz(loop)


# Worst case in both orders

@pytest.mark.parametrize("order", [(0.5, 2.0), (2.0, 0.5)])
def test_worst_peaking_in_both_orders(order):
    loops = [third_order(icp=130e-6 * scale) for scale in order]
    peaks = [peaking_db(loop)[0] for loop in loops]
    worst, index = worst_peaking(loops)
    print(f"peaking {peaks[0]:.3f} and {peaks[1]:.3f} dB, worst {worst:.3f} at {index}")
    assert peaks[0] != pytest.approx(peaks[1], abs=0.1)
    assert worst == max(peaks)
    assert index == int(np.argmax(peaks))


# Garbled inputs

@pytest.mark.parametrize("values", [
    (7e3, -120e-12, 2.5e-12, 6e3, 1e-12),
    (0, 120e-12, 2.5e-12, 6e3, 1e-12),
    (7e3, 120e-12, float("nan"), 6e3, 1e-12),
    (7e3, 120e-12, 2.5e-12, float("inf"), 1e-12),
    (7e3, 120e-12, 2.5e-12, 6e3, "1p"),
])
def test_bad_filter_fails(values):
    with pytest.raises(LinearError):
        Filter(*values)


@pytest.mark.parametrize("changes", [
    {"ratio": 0},
    {"icp": -10e-6},
    {"kvco": float("nan")},
    {"f_ref": 0},
    {"delay": -1e-9},
    {"filter": (7e3, 120e-12, 2.5e-12, 6e3, 1e-12)},
])
def test_bad_loop_fails(changes):
    with pytest.raises(LinearError):
        third_order(**changes)


def test_bad_frequency_and_empty_lists_fail():
    loop = third_order()
    with pytest.raises(LinearError):
        open_loop(loop, 0.0)
    with pytest.raises(LinearError):
        closed_loop(loop, [1e6, -1e6])
    with pytest.raises(LinearError):
        worst_peaking([])
    with pytest.raises(LinearError):
        frequency_step(loop, 1)


# Filter fit

def sweep_of(flt, frequency):
    s = 2j * np.pi * frequency
    return flt.admittance(s), 1 / (1 + s * flt.r3 * flt.c3)


def write_sweep(path, frequency, admittance, transfer):
    lines = [" frequency       admittance_re   admittance_im   transfer_re     transfer_im"]
    for row in zip(frequency, admittance.real, admittance.imag, transfer.real, transfer.imag):
        lines.append(" " + " ".join(f"{value:.12e}" for value in row))
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("values", [
    (7e3, 120e-12, 2.5e-12, 6e3, 1e-12),
    (14e3, 60e-12, 5e-12, 3e3, 2e-12),
])
def test_filter_fit_recovers_elements(tmp_path, values):
    frequency = np.geomspace(1e3, 1e9, 121)
    truth = Filter(*values)
    path = write_sweep(tmp_path / "filter_ac.txt", frequency, *sweep_of(truth, frequency))
    flt, worst = fit_filter(*read_filter_sweep(path))
    print(f"fitted {flt}, worst error {worst:.1e}")
    for name in ("r1", "c1", "c2", "r3", "c3"):
        assert getattr(flt, name) == pytest.approx(getattr(truth, name), rel=1e-4)
    assert worst < 1e-6


def test_filter_fit_reports_a_poor_fit():
    # A 50 ohm series resistance in C2 is outside the model and must show in the error
    frequency = np.geomspace(1e3, 1e9, 121)
    truth = Filter(7e3, 120e-12, 2.5e-12, 6e3, 1e-12)
    s = 2j * np.pi * frequency
    admittance, transfer = sweep_of(truth, frequency)
    admittance = admittance - s * truth.c2 + 1 / (200 + 1 / (s * truth.c2))
    _, worst = fit_filter(frequency, admittance, transfer)
    print(f"worst error with a lossy C2 {worst:.3f}")
    assert worst > 0.01


def test_filter_sweep_garbled(tmp_path):
    frequency = np.geomspace(1e3, 1e9, 121)
    admittance, transfer = sweep_of(Filter(7e3, 120e-12, 2.5e-12, 6e3, 1e-12), frequency)
    good = write_sweep(tmp_path / "good.txt", frequency, admittance, transfer).read_text()
    cases = {
        "missing.txt": None,
        "empty.txt": "",
        "cut.txt": good[:-20],
        "header.txt": good.replace("transfer_im", "transfer_xx"),
        "text.txt": good.replace("1.000000000000e+03", "1.0e+03x", 1),
        "short.txt": "\n".join(good.splitlines()[:10]) + "\n",
    }
    for name, text in cases.items():
        if text is not None:
            (tmp_path / name).write_text(text)
        with pytest.raises(ValueError):
            read_filter_sweep(tmp_path / name)
    with pytest.raises(LinearError):
        fit_filter(frequency[:-1], admittance, transfer)
    with pytest.raises(LinearError):
        fit_filter(frequency, np.zeros_like(admittance), transfer)
    print("garbled sweeps fail")


# Pump line

Current = namedtuple("Current", "current")


@pytest.mark.parametrize("codes", [(9, 15), (15, 9)])
def test_pump_current_for_code_in_both_orders(codes):
    currents = {9: 100e-6, 15: 160e-6}
    fits = {code: Current(currents[code]) for code in codes}
    value = pump_current_for_code(fits, 12)
    print(f"codes {codes}: code 12 gives {value * 1e6:.2f} uA")
    assert value == pytest.approx(130e-6, rel=1e-9)
    with pytest.raises(LinearError):
        pump_current_for_code({9: fits[9]}, 12)


# Word and phase steps

def test_word_step_error_sign_and_size():
    loop = third_order()
    error = frequency_error(loop, 0.02, 400)
    print(f"first period {error[0] * 1e6:.1f} ppm, after 400 periods {error[-1] * 1e6:.3f} ppm")
    assert error[0] == pytest.approx(-0.02 / 13, rel=1e-12)
    assert frequency_error(loop, -0.02, 400)[0] == pytest.approx(0.02 / 13, rel=1e-12)
    assert abs(error[-1]) < 1e-3 * abs(error[0])


def test_error_after_agrees_with_settling_time():
    loop = third_order()
    time = settling_time(loop, 0.02, 100e-6)
    # The period that ends at the settling time is the last one outside
    print(f"100 ppm reached {time * 1e6:.3f} us, error from one period later "
          f"{error_after(loop, 0.02, time + loop.period) * 1e6:.1f} ppm, "
          f"from then {error_after(loop, 0.02, time) * 1e6:.1f} ppm")
    assert error_after(loop, 0.02, time + loop.period) <= 100e-6
    assert error_after(loop, 0.02, time) > 100e-6
    assert error_after(loop, 0.02, 0) == pytest.approx(0.02 / 13, rel=1e-12)
    assert error_after(loop, 0.02, 20e-9) == pytest.approx(0.02 / 13, rel=1e-12)
    assert error_after(loop, 0.02, 21e-9) < error_after(loop, 0.02, 20e-9)


def test_phase_step_frequency_error_integrates_to_the_step():
    loop = third_order()
    error = phase_step_frequency_error(loop, 0.5e-9, 2000)
    total = np.sum(error)
    first = error[np.nonzero(np.abs(error) > 1e-9)[0][0]]
    print(f"summed error {total:.6f} periods against -0.025, first error {first * 1e6:.1f} ppm")
    assert total == pytest.approx(-0.5e-9 / 20e-9, rel=1e-6)
    assert first < 0


def test_phase_settling_time_bounds_the_error():
    loop = third_order()
    time = phase_settling_time(loop, 0.5e-9, 100e-6)
    error = np.abs(phase_step_frequency_error(loop, 0.5e-9, 2000))
    index = int(round(time / loop.period))
    print(f"0.5 ns phase step reaches 100 ppm at {time * 1e6:.3f} us")
    assert np.all(error[index:] <= 100e-6)
    assert error[index - 1] > 100e-6
    assert phase_settling_time(loop, 1e-9, 100e-6) > time


@pytest.mark.parametrize("scales", [(0.5, 1.0, 2.0), (2.0, 1.0, 0.5)])
def test_spread_peaking_in_both_orders(scales):
    loop = third_order()
    peaks = {scale: peaking_db(loop.scaled(icp=loop.icp * scale))[0] for scale in scales}
    worst, scale = spread_peaking_db(loop, scales)
    print(f"peaking {', '.join(f'x{s}: {p:.3f}' for s, p in peaks.items())} dB, worst {worst:.3f} at x{scale}")
    assert peaks[0.5] != pytest.approx(peaks[2.0], abs=0.1)
    assert worst == max(peaks.values())
    assert scale == max(peaks, key=peaks.get)


def test_bad_step_inputs_fail():
    loop = third_order()
    with pytest.raises(LinearError):
        error_after(loop, 0.02, -1e-9)
    with pytest.raises(LinearError):
        error_after(loop, 0.02, 1e-6, cycles=40)
    with pytest.raises(LinearError):
        phase_step_frequency_error(loop, 0.5e-9, 1)
    with pytest.raises(LinearError):
        phase_settling_time(loop, 0.5e-9, 0)
    with pytest.raises(LinearError):
        spread_peaking_db(loop, ())
    with pytest.raises(LinearError):
        spread_peaking_db(loop, (1.0, -0.5))
    print("bad step inputs fail")


# Pump table

def test_pump_table_word_reset_value():
    reset = [ratio - 1 for ratio in range(10, 17)]
    print(f"reset table {reset} is {pump_table_word(reset):#010x}")
    assert pump_table_word(reset) == 0x0FED_CBA9
    assert pump_table_codes(0x0FED_CBA9) == reset
    assert pump_table_word([15, 14, 13, 12, 13, 14, 15]) == 0x0FED_CDEF
    assert pump_table_codes(0x0123_4567) == [7, 6, 5, 4, 3, 2, 1]


@pytest.mark.parametrize("codes", [[9, 10, 11, 12, 13, 14], [0, 10, 11, 12, 13, 14, 15],
                                   [9, 10, 11, 12, 13, 14, 16], [9, 10, 11, 12.5, 13, 14, 15]])
def test_bad_pump_table_fails(codes):
    with pytest.raises(LinearError):
        pump_table_word(codes)


@pytest.mark.parametrize("word", [0x1FED_CBA9, 0x0FED_CB09, -1])
def test_bad_pump_word_fails(word):
    with pytest.raises(LinearError):
        pump_table_codes(word)


@pytest.mark.parametrize("order", [0, 1])
def test_steadiest_code_takes_the_worst_corner_in_both_orders(order):
    # Code 9 is slow at one corner, code 10 peaks at one corner, codes 11 and 12 hold both
    corners = {
        9: [(2.0, 50e-6), (2.1, 130e-6)],
        10: [(3.2, 40e-6), (2.2, 60e-6)],
        11: [(2.2, 45e-6), (2.6, 55e-6)],
        12: [(2.4, 40e-6), (2.3, 50e-6)],
    }
    figures = {code: pairs[::-1] if order else pairs for code, pairs in corners.items()}
    choice = steadiest_code(figures, 3.0, 70e-6)
    print(f"corner order {order}: code {choice}")
    assert choice == 12
    assert steadiest_code(figures, 3.0, 48e-6) is None
    assert steadiest_code(figures, 2.5, 70e-6) == 12
    assert steadiest_code({k: v for k, v in figures.items() if k != 12}, 3.0, 70e-6) == 11
    assert steadiest_code(figures, 2.0, 70e-6) is None


def test_steadiest_code_tie_goes_low():
    figures = {11: [(2.5, 50e-6)], 10: [(2.5, 60e-6)]}
    assert steadiest_code(figures, 3.0, 70e-6) == 10


def test_steadiest_code_garbled_fails():
    with pytest.raises(LinearError):
        steadiest_code({}, 3.0, 70e-6)
    with pytest.raises(LinearError):
        steadiest_code({9: []}, 3.0, 70e-6)
    with pytest.raises(LinearError):
        steadiest_code({9: [(float("nan"), 50e-6)]}, 3.0, 70e-6)
    with pytest.raises(LinearError):
        steadiest_code({9: [(2.0,)]}, 3.0, 70e-6)


# Cancellation range

def test_mash_phase_error_is_second_order_shaped():
    # A busy word leaves the last stage's error near uniform and white, so dphi = -(1 - 1/z)^2 e has variance 6/12
    fraction = 20972 * 2 + 1
    phase_error = mash_phase_error(fraction, 20000)
    rms = float(np.sqrt(np.mean(phase_error ** 2)))
    print(f"dphi rms {rms:.3f} VCO periods, range {phase_error.min():.3f} to {phase_error.max():.3f}")
    assert rms == pytest.approx(math.sqrt(0.5), rel=0.05)
    assert np.all(np.abs(phase_error) < 2)
    assert np.all(mash_phase_error(0, 100) == 0)


def test_clip_share_known():
    phase_error = [-2, -1, 0, 1, 2]
    print(f"clipped at scale 8: {clip_share(phase_error, 8):.2f}, at 7: {clip_share(phase_error, 7):.2f}")
    assert clip_share(phase_error, 8) == pytest.approx(0.4)
    assert clip_share([0, 0, 1.9], 8) == pytest.approx(1 / 3)
    assert clip_share([0, 0, -1.9], 8) == pytest.approx(1 / 3)
    assert clip_share(phase_error, 7) == 0
    with pytest.raises(LinearError):
        clip_share([], 8)
    with pytest.raises(LinearError):
        clip_share([0, float("nan")], 8)
    with pytest.raises(LinearError):
        mash_phase_error(1 << 20, 10)


# Table sweep script

def test_settling_table_fails_on_missing_or_garbled_run(tmp_path):
    script = Path(__file__).resolve().parents[1] / "benches" / "settling_table.py"
    garbled = tmp_path / "garbled"
    garbled.mkdir()
    (garbled / "command.log").write_text("model_peaking: tuning: 150 s wall\npeaking_db = 2.0\n")
    for folder in (tmp_path / "missing", garbled):
        result = subprocess.run([sys.executable, str(script), str(folder)], capture_output=True, text=True,
                                cwd=script.parents[1])
        print(f"{folder.name}: exit {result.returncode}, {result.stderr.strip()}")
        assert result.returncode != 0
        assert "settling_table" in result.stderr


def test_python_control_loop_against_the_sampled_loop():
    # Where both apply: the continuous loop (python-control) and the sampled loop kept by hand
    # cross over together at 50 MHz, and the sampled loop's phase there lies within a degree of
    # the continuous loop's with no delay (5.4 degrees from the one with half a period of delay)
    loop = third_order()
    crossover = crossover_hz(loop)
    sampled = sampled_open_loop(loop, crossover)
    continuous = open_loop(loop, crossover, delay=0)
    margin_sampled = 180 + np.degrees(np.angle(sampled))
    print(f"at {crossover / 1e6:.3f} MHz: |L| sampled {abs(sampled):.4f}, continuous {abs(continuous):.4f}; "
          f"margin sampled {margin_sampled:.2f}, continuous {phase_margin_deg(loop, 0):.2f} deg")
    assert abs(sampled) == pytest.approx(abs(continuous), rel=0.02)
    assert margin_sampled == pytest.approx(phase_margin_deg(loop, 0), abs=1.0)
    assert bandwidth_hz(loop) == pytest.approx(continuous_bandwidth_hz(loop, 0), rel=0.05)


def test_delay_takes_its_lag_from_the_margin():
    loop = third_order()
    crossover = crossover_hz(loop)
    lost = phase_margin_deg(loop, 0) - phase_margin_deg(loop, 5e-9)
    assert crossover_hz(loop, 5e-9) == crossover
    assert lost == pytest.approx(np.degrees(2 * np.pi * crossover * 5e-9), rel=1e-9)
