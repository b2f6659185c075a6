# Phase and frequency steps: responses and the model's values and deck

from collections import namedtuple
from pathlib import Path

import numpy as np
import pytest

from fnpll import linear, modelcheck, stepmodel

ROOT = Path(__file__).resolve().parent.parent
T_REF = stepmodel.T_REF

Fit = namedtuple("Fit", "code slope up down zero unit")


def fit(code, slope, zero=-5e-15):
    return Fit(code, slope, 0.97 * slope, 1.03 * slope, zero, 37e-15)


# Responses

def test_comparisons_pair_each_reference_with_its_divider_edge():
    ref = 20e-9 * np.arange(1, 11)
    errors = 1e-12 * np.array([500, 400, 250, 100, 0, -80, -120, -100, -60, -20])
    compared, found = stepmodel.comparisons(ref, ref + errors, 5e-9, 8)
    assert np.allclose(compared, ref[:8])
    assert np.allclose(found, errors[:8], atol=1e-18)


def test_comparisons_too_few_fail():
    ref = 20e-9 * np.arange(1, 5)
    with pytest.raises(stepmodel.StepError):
        stepmodel.comparisons(ref, ref, 0, 5)


def test_comparisons_without_a_near_divider_edge_fail():
    ref = 20e-9 * np.arange(1, 5)
    with pytest.raises(stepmodel.StepError):
        stepmodel.comparisons(ref, np.array([ref[0]]), 0, 4)


def test_cycle_frequencies_known():
    f = 800.4e6
    osc = np.arange(0, 200e-9, 1 / f)
    ref = 20e-9 * np.arange(1, 8) + 0.3e-9
    assert np.allclose(stepmodel.cycle_frequencies(osc, ref), f, rtol=1e-9)


def test_cycle_frequencies_outside_the_record_fail():
    osc = np.arange(0, 100e-9, 1.25e-9)
    with pytest.raises(stepmodel.StepError):
        stepmodel.cycle_frequencies(osc, 20e-9 * np.arange(1, 8))


def test_difference_pct_known_and_in_both_orders():
    transistors = np.array([0.0, 1.0, 2.0, -1.0])
    model = np.array([0.1, 1.0, 1.6, -1.0])
    assert stepmodel.difference_pct(model, transistors) == pytest.approx(20.0)
    assert stepmodel.difference_pct(transistors, model) == pytest.approx(25.0)


@pytest.mark.parametrize("model, transistors", [([1.0], [1.0, 2.0]), ([], []), ([1.0, np.nan], [1.0, 2.0]),
                                                ([1.0, 2.0], [0.0, 0.0])])
def test_difference_pct_refuses_bad_responses(model, transistors):
    with pytest.raises(stepmodel.StepError):
        stepmodel.difference_pct(model, transistors)


# Model values

def test_pump_line_holds_both_codes():
    high, low = fit(15, 171.7e-6), fit(14, 161.3e-6)
    ipump, offset = stepmodel.pump_line(high, low)
    assert ipump * (15 + 1 + offset) == pytest.approx(171.7e-6)
    assert ipump * (14 + 1 + offset) == pytest.approx(161.3e-6)


@pytest.mark.parametrize("low", [fit(15, 160e-6), fit(14, 180e-6)])
def test_pump_line_refuses_a_flat_or_falling_pair(low):
    with pytest.raises(stepmodel.StepError):
        stepmodel.pump_line(fit(15, 171.7e-6), low)


def model_values():
    flt = linear.Filter(6515, 77.5e-12, 7.7e-12, 4823, 0.859e-12)
    return stepmodel.model_values(fit(15, 171.7e-6), fit(14, 161.3e-6), flt, 800.02e6, 174.7e6, 0.822, 177, 100.0)


def test_model_values_keep_the_sides_and_the_zero_charge():
    values, extra = model_values()
    step = values["ipump"] * (16 + extra["code_offset"])
    assert step * values["up_scale"] == pytest.approx(0.97 * 171.7e-6)
    assert step * values["dn_scale"] == pytest.approx(1.03 * 171.7e-6)
    assert extra["qzero"] == pytest.approx(-5e-15)
    assert values["r1"] == pytest.approx(6415)
    assert modelcheck.check_values(values)["gain"] == 177


def test_model_deck_takes_the_changes_and_instance_values():
    values, extra = model_values()
    text = modelcheck.fill_deck(16.0, values, True, 4.1e-9, 600e-9, 0.0, 150e-9, "record.txt",
                                changes={"n_step": 15, "word_step": 1006633, "voffset": 0.01, "tlate": 5e-10},
                                instances={"Xpump": extra, "Xdivider": {"latency": 452e-12}})
    params = "\n".join(line for line in text.splitlines() if line.startswith(".param"))
    for name, value in (("n_int", "16"), ("n_step", "15"), ("word_start", "0"), ("word_step", "1006633"),
                        ("voffset", "0.01"), ("tlate", "5e-10")):
        assert f"{name}={value}" in params
    assert "+ latency=4.52e-10" in text
    assert f"+ code_offset={extra['code_offset']:.9g} qzero=-5e-15" in text


def test_model_deck_refuses_an_unknown_change():
    values, _ = model_values()
    with pytest.raises(modelcheck.ModelCheckError):
        modelcheck.fill_deck(16.0, values, True, 4.1e-9, 600e-9, 0.0, 150e-9, "record.txt", changes={"nokey": 1})


def test_model_blocks_default_to_no_offset_and_no_latency():
    blocks = (ROOT / "model" / "behavioural.sp").read_text()
    assert "code_offset=0 qzero=0" in blocks
    assert "latency=10p" in blocks
    assert "tclk=10p" in blocks


# The ring's drift

def ring_edges(f0, rise, tau, stop=600e-9):
    # Edges of a ring whose frequency rises by `rise` (Hz) with time constant tau
    times = np.arange(0, stop, 5e-12)
    phase = np.cumsum(f0 + rise * (1 - np.exp(-times / tau))) * 5e-12
    return np.interp(np.arange(1, int(phase[-1])), phase, times)


def test_free_running_follows_a_drift():
    edges = ring_edges(800e6, 1e6, 150e-9)
    times, frequencies = stepmodel.free_running(edges, 30e-9, 560e-9)
    expected = 800e6 + 1e6 * (1 - np.exp(-times / 150e-9))
    print(f"worst {np.max(np.abs(frequencies - expected)) / 800:.1f} ppm")
    assert np.max(np.abs(frequencies - expected)) < 2e-5 * 800e6


def test_free_running_outside_the_record_fails():
    with pytest.raises(stepmodel.StepError):
        stepmodel.free_running(ring_edges(800e6, 0, 1e-6, stop=100e-9), 20e-9, 200e-9)


def test_drift_fit_recovers_two_exponentials():
    offsets = np.arange(0, 550e-9, 10e-9)
    volts = 3e-3 * (1 - np.exp(-offsets / 45e-9)) + 6e-3 * (1 - np.exp(-offsets / 300e-9))
    a1, tau1, a2, tau2, worst = stepmodel.drift_fit((offsets, volts))
    assert worst < 1e-5
    fast, slow = sorted([(tau1, a1), (tau2, a2)])
    assert fast[0] == pytest.approx(45e-9, rel=0.05) and slow[0] == pytest.approx(300e-9, rel=0.05)


def test_drift_points_start_at_zero_from_the_first_comparison():
    times = np.arange(20e-9, 600e-9, 10e-9)
    frequencies = 800e6 + 1e3 * times / 1e-9
    offsets, volts = stepmodel.drift_points(times, frequencies, 24e-9, 175e6)
    assert offsets[0] > 0 and volts[0] == pytest.approx(6e3 / 175e6, rel=1e-6)


def test_drift_source_is_zero_before_its_start():
    line = stepmodel.drift_source((1e-3, 40e-9, 2e-3, 300e-9, 0.0), 400e-9)
    assert line.startswith("Bdrift vctrl_osc vctrl V={")
    assert "max(time - 4.000000e-07, 0)" in line
