# Pulsed pump and DAC fit tests

import numpy as np
import pytest

from fnpll.pump import (
    PumpError,
    cancellation_residual,
    chord_error,
    code_ratio,
    curve_charges,
    cycle_charges,
    dac_fit,
    line_departure,
    mash_phase,
    pump_side,
    trim_gain,
    wrong_signs,
    zero_charge,
)

T_REF = 20e-9
UP, DOWN = 110e-6, 100e-6
STANDING = 3e-15
RESET = 300e-12


def pulsed_record(errors, up=UP, down=DOWN, step=1e-12):
    # Current into out of a tri-state pump: both sides on for RESET, the late side longer
    count = len(errors)
    time = np.arange(0, (count + 1) * T_REF, step)
    current = np.zeros_like(time)
    ref_edges = 8e-9 + T_REF * np.arange(count)
    div_edges = ref_edges + np.asarray(errors)
    for ref, div in zip(ref_edges, div_edges):
        current += np.where((time >= ref) & (time < ref + RESET + max(div - ref, 0)), up, 0)
        current -= np.where((time >= div) & (time < div + RESET + max(ref - div, 0)), down, 0)
        # a standing charge spread over 2 ns
        current += np.where((time >= ref + 3e-9) & (time < ref + 5e-9), STANDING / 2e-9, 0)
    return time, current, ref_edges, div_edges


def expected(error, up=UP, down=DOWN):
    return STANDING + RESET * (up - down) + (up * error if error > 0 else down * error)


def test_cycle_charges_known_pulses():
    errors = [0, 20e-12, -20e-12, 1e-9, -1e-9]
    found, charges = cycle_charges(*pulsed_record(errors), len(errors))
    print("cycles: " + ", ".join(f"{e * 1e12:+.1f} ps {q * 1e15:+.3f} fC" for e, q in zip(found, charges)))
    assert np.allclose(found, errors, atol=1e-15)
    for error, charge in zip(errors, charges):
        assert charge == pytest.approx(expected(error), abs=0.05e-15)


def test_cycle_charges_needs_every_cycle():
    time, current, ref_edges, div_edges = pulsed_record([0, 100e-12, -100e-12])
    with pytest.raises(PumpError):
        cycle_charges(time, current, ref_edges[:2], div_edges, 3)
    with pytest.raises(PumpError):
        cycle_charges(time[: len(time) // 2], current[: len(time) // 2], ref_edges, div_edges, 3)
    with pytest.raises(PumpError):
        cycle_charges(time, np.where(time > 30e-9, np.nan, current), ref_edges, div_edges, 3)
    with pytest.raises(PumpError):
        cycle_charges(time, current, ref_edges, [], 3)
    print("a short, cut or garbled record fails")


@pytest.mark.parametrize("up, down", [(UP, DOWN), (DOWN, UP)])
def test_pump_sides_in_both_orders(up, down):
    errors = [0, 5e-12, -5e-12, 20e-12, -20e-12, 300e-12, -300e-12, 1e-9, -1e-9]
    found, charges = cycle_charges(*pulsed_record(errors, up, down), len(errors))
    late = pump_side(found, charges, +1)
    early = pump_side(found, charges, -1)
    zero = zero_charge(found, charges, late.slope, early.slope)
    bends = [chord_error(found, charges, zero, late.slope, +1), chord_error(found, charges, zero, early.slope, -1)]
    print(f"up {late.slope * 1e6:.2f} uA, down {early.slope * 1e6:.2f} uA, zero {zero * 1e15:.3f} fC, "
          f"chords within {100 * max(bends):.2f} %")
    assert late.slope == pytest.approx(up, rel=1e-3)
    assert early.slope == pytest.approx(down, rel=1e-3)
    assert max(bends) < 0.01
    assert zero == pytest.approx(expected(0, up, down), abs=0.05e-15)
    assert code_ratio(late.slope, 9) == pytest.approx(up / 100e-6, rel=1e-3)
    assert code_ratio(UP, 15) == pytest.approx(110 / 160)


def test_chords_find_a_bent_curve():
    # A pump that gives 1.4 times its current for the first 200 ps of error and 0.7 times after
    errors = np.array([0, 20e-12, 100e-12, 200e-12, 400e-12, 1e-9])
    bent = np.where(errors < 200e-12, 1.4 * UP * errors, 1.4 * UP * 200e-12 + 0.7 * UP * (errors - 200e-12))
    side = pump_side(errors, bent, +1)
    bend = chord_error(errors, bent, 0.0, side.slope, +1)
    straight = chord_error(errors, UP * errors, 0.0, UP, +1)
    print(f"bent curve: slope {side.slope * 1e6:.1f} uA, chords within {100 * bend:.1f} %, "
          f"straight {100 * straight:.2f} %")
    assert bend > 0.3
    assert straight < 1e-9
    with pytest.raises(PumpError):
        chord_error(errors, bent, 0.0, side.slope, -1)


@pytest.mark.parametrize("up, down", [(UP, DOWN), (DOWN, UP)])
def test_line_departure_of_a_bump_on_either_side(up, down):
    # Two straight sides from a zero-error charge, with a 0.8 fC bump at +50 ps or at -50 ps
    errors = np.array([0, 20e-12, -20e-12, 50e-12, -50e-12, 300e-12, -300e-12])
    lines = -1.2e-15 + np.where(errors >= 0, up, down) * errors
    assert line_departure(errors, lines, -1.2e-15, up, down) < 1e-21
    for at, size in ((3, 0.8e-15), (4, -0.8e-15)):
        bumped = lines.copy()
        bumped[at] += size
        found = line_departure(errors, bumped, -1.2e-15, up, down)
        print(f"bump of {size * 1e15:+.1f} fC at {errors[at] * 1e12:+.0f} ps: {found * 1e15:.4f} fC")
        assert found == pytest.approx(0.8e-15, rel=1e-9)
    # Taking a side's slope for the other reads the difference of the slopes out at 300 ps
    swapped = line_departure(errors, lines, -1.2e-15, down, up)
    assert swapped == pytest.approx(abs(up - down) * 300e-12, rel=1e-9)
    with pytest.raises(PumpError):
        line_departure([], [], 0.0, up, down)
    with pytest.raises(PumpError):
        line_departure(errors, np.where(errors > 0, np.nan, lines), 0.0, up, down)
    with pytest.raises(PumpError):
        line_departure(errors, lines, 0.0, -up, down)


def test_pump_side_rejects_wrong_sign_and_one_side():
    errors = np.array([0, 100e-12, 300e-12, -100e-12, -300e-12])
    with pytest.raises(PumpError):
        pump_side(errors, -UP * errors, +1)
    assert pump_side(errors, -UP * errors, +1, positive=False).slope == pytest.approx(-UP, rel=1e-9)
    with pytest.raises(PumpError):
        pump_side(errors[:3], UP * errors[:3], -1)
    with pytest.raises(PumpError):
        pump_side(errors[1:], UP * errors[1:], +1)
    with pytest.raises(PumpError):
        code_ratio(UP, 16)
    print("a falling, one-sided or zero-less pump record fails")


def test_dac_fit_known_line():
    codes = np.arange(-16, 17)
    unit = 36.25e-15
    charges = STANDING - unit * codes
    charges[codes == 5] += 2e-15
    fit = dac_fit(codes, charges)
    print(f"DAC: {fit.unit * 1e15:.3f} fC a unit, deviation {fit.deviation * 1e15:.3f} fC")
    assert fit.unit == pytest.approx(unit, rel=1e-3)
    assert fit.deviation == pytest.approx(2e-15, rel=0.05)
    with pytest.raises(PumpError):
        dac_fit(codes, -charges)
    with pytest.raises(PumpError):
        dac_fit([0, 0, 1], [0, 0, -1e-15])


def test_wrong_signs_counts_both_ways():
    charges = np.array([1e-15, 5e-15, -3e-15, 0.5e-15, 2e-15])
    signs = np.array([0, 1, -1, 1, -1])
    count = wrong_signs(charges, 1e-15, signs)
    print(f"wrong signs: {count}")
    assert count == 2
    assert wrong_signs(-charges, -1e-15, -signs) == 2
    with pytest.raises(PumpError):
        wrong_signs(charges, 0, signs[:3])


def test_mash_phase_is_bounded_and_centred():
    phase = mash_phase(0.02, 4000)
    print(f"MASH at 0.02: {phase.min():.2f} to {phase.max():.2f} periods, mean {phase.mean():.3f}")
    assert -2.5 < phase.min() < -0.5 and 0.5 < phase.max() < 2.5
    assert abs(phase.mean()) < 1.0
    with pytest.raises(PumpError):
        mash_phase(1.0, 100)


def test_residual_of_straight_and_split_pumps():
    timing = mash_phase(0.02, 4000) * 2e-9
    timing -= timing.mean()
    codes = np.arange(-16, 17)
    unit = 36.25e-15
    dac = -unit * codes
    errors = np.linspace(-1e-9, 1e-9, 11)

    # Straight pump: nothing left
    straight = cancellation_residual(errors, UP * errors, codes, dac, timing, UP / unit)
    # Up and down slopes 10 % apart: a fold of 5 % of |timing| on each side
    split = np.where(errors > 0, 1.05 * UP * errors, 0.95 * UP * errors)
    folded = cancellation_residual(errors, split, codes, dac, timing, UP / unit)
    expected_fold = 0.05 * UP * np.std(np.abs(timing) - np.polyval(np.polyfit(timing, np.abs(timing), 1), timing))
    print(f"residual: straight {straight * 1e15:.4f} fC, split {folded * 1e15:.3f} fC "
          f"(expected {expected_fold * 1e15:.3f})")
    assert straight < 1e-18
    assert folded == pytest.approx(expected_fold, rel=0.02)
    with pytest.raises(PumpError):
        cancellation_residual(errors[:2], split[:2], codes, dac, timing, UP / unit)


def test_residual_carries_the_dac_memory():
    timing = mash_phase(0.02, 4000) * 2e-9
    timing -= timing.mean()
    codes = np.arange(-16, 17)
    unit = 36.25e-15
    errors = np.linspace(-1e-9, 1e-9, 11)
    memory = 0.2e-15
    residual = cancellation_residual(errors, UP * errors, codes, -unit * codes, timing, UP / unit, memory)
    previous = np.concatenate([[0.0], timing[:-1] * UP / unit])
    left = previous - np.polyval(np.polyfit(timing, previous, 1), timing)
    print(f"memory of {memory * 1e15:.2f} fC a code leaves {residual * 1e15:.3f} fC rms")
    assert residual == pytest.approx(memory * np.std(left), rel=0.02)
    assert cancellation_residual(errors, UP * errors, codes, -unit * codes, timing, UP / unit, -memory) == \
        pytest.approx(residual, rel=1e-6)


def test_curve_charges_from_the_measured_points():
    errors = np.array([-1e-9, -300e-12, 0, 300e-12, 1e-9])
    pump = np.where(errors > 0, UP * errors, DOWN * errors) + STANDING
    codes = np.array([-16, -8, 0, 8, 16])
    dac = STANDING - 36.25e-15 * codes
    dac[1] += 1e-15
    timing = np.array([2e-9, -150e-12] + [0.0] * 14)
    steps = np.array([4.0, -4.0] + [0.0] * 14)
    pump_part, dac_part = curve_charges(errors, pump, codes, dac, timing, steps, memory=0.1e-15)
    print(f"pump {pump_part[0] * 1e15:.2f} and {pump_part[1] * 1e15:.2f} fC, DAC {dac_part[0] * 1e15:.2f} and "
          f"{dac_part[1] * 1e15:.2f} fC")
    # Past the last point on the end slope, between points on the chord
    assert pump_part[0] == pytest.approx(STANDING + UP * 2e-9, rel=1e-9)
    assert pump_part[1] == pytest.approx(STANDING - DOWN * 150e-12, rel=1e-9)
    # The DAC part counts from code 0, whose charge the pump's curve holds
    assert dac_part[0] == pytest.approx(-4 * 36.25e-15, rel=1e-9)
    assert dac_part[1] == pytest.approx(4 * 36.25e-15 + 0.5e-15 + 4 * 0.1e-15, rel=1e-9)
    assert dac_part[2] == pytest.approx(-4 * 0.1e-15, rel=1e-9)


def test_curve_charges_refuses_codes_past_the_measured_ones():
    errors = np.array([-1e-9, 0, 1e-9])
    codes = np.array([-8, 0, 8])
    timing = np.zeros(16)
    with pytest.raises(PumpError):
        curve_charges(errors, UP * errors, codes, -codes * 1e-15, timing, np.full(16, 12.0))
    with pytest.raises(PumpError):
        curve_charges(errors, UP * errors, codes, -codes * 1e-15, timing[:8], np.zeros(8))
    with pytest.raises(PumpError):
        curve_charges(errors, UP * errors, codes, -codes * 1e-15, timing, np.full(16, np.nan))
    with pytest.raises(PumpError):
        curve_charges(errors, UP * errors, np.array([4, 8, 16]), np.zeros(3), timing, np.full(16, 8.0))


def test_trim_gain_matches_the_design_values():
    # (code + 1) x 10 uA against 7.25 uA for 5 ns gives the design's 176.6 / 256
    gain = trim_gain(100e-6, 9, 7.25e-6 * 5e-9, 20e-9)
    print(f"design gain {256 * gain:.2f} / 256")
    assert 256 * gain == pytest.approx(176.55, abs=0.01)
    assert trim_gain(160e-6, 15, 36.25e-15, 20e-9) == pytest.approx(gain)
    assert trim_gain(110e-6, 9, 36.25e-15, 20e-9) == pytest.approx(1.1 * gain)
    for arguments in ((0.0, 9, 36e-15, 20e-9), (100e-6, 9, -36e-15, 20e-9), (100e-6, 16, 36e-15, 20e-9)):
        with pytest.raises(PumpError):
            trim_gain(*arguments)
