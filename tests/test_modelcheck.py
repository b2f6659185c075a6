# Model side of the fractional spur check

import math
import re
from pathlib import Path

import numpy as np
import pytest

from fnpll import modelcheck
from fnpll.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
WORD = 13.0625


def good_values():
    values = {"f0": 653.125e6, "kvco": 144.1e6, "v0": 0.818, "ipump": 10e-6, "up_scale": 1.08,
              "dn_scale": 1.10, "iunit": 7.5e-6, "source_scale": 1.0, "c1": 77.5e-12, "r1": 6.97e3,
              "c2": 7.71e-12, "r3": 5.11e3, "c3": 0.83e-12, "gain": 186}
    values.update({f"unit{k}": 1.0 + 0.001 * k for k in range(32)})
    return values


def deck(cancel=True, **changes):
    values = good_values()
    values.update(changes)
    return modelcheck.fill_deck(WORD, values, cancel, 2.714e-9, 8.55e-6, 2.15e-6, 150e-9, "record.txt")


def parameter(text, name):
    found = re.findall(rf"(?<![\w]){name}=([^\s]+)", "\n".join(line for line in text.splitlines()
                                                             if line.startswith(".param")))
    assert len(found) == 1, name
    return found[0]


def continuation(text, instance):
    lines = text.splitlines()
    start = next(index for index, line in enumerate(lines) if line.split()[:1] == [instance])
    end = start + 1
    while lines[end].startswith("+"):
        end += 1
    return lines[end - 1]


# Deck

def test_deck_sets_word_start_and_reference():
    text = deck()
    print("filled .param lines:", *[line for line in text.splitlines() if line.startswith(".param")], sep="\n  ")
    assert parameter(text, "n_int") == "13"
    assert parameter(text, "word_start") == "65536"
    assert parameter(text, "word_step") == "65536"
    assert parameter(text, "gain") == "186"
    assert parameter(text, "cancel") == "1"
    assert parameter(text, "tlate") == "0"
    assert float(parameter(text, "tdiv0")) == pytest.approx(2.714e-9)
    assert float(parameter(text, "tcompare")) == pytest.approx(150e-9)
    assert float(parameter(text, "tstop")) == pytest.approx(8.55e-6)
    assert float(parameter(text, "tstep")) > 8.55e-6
    assert float(parameter(text, "f0")) == pytest.approx(653.125e6)
    assert float(parameter(text, "kvco")) == pytest.approx(144.1e6)
    assert float(parameter(text, "v0")) == pytest.approx(0.818)
    assert f".include {ROOT / 'model' / 'behavioural.sp'}" in text


def test_deck_cancellation_off():
    assert parameter(deck(cancel=False), "cancel") == "0"


def test_deck_gives_pump_dac_and_filter_their_values():
    text = deck()
    pump = dict(field.split("=") for field in continuation(text, "Xpump").split()[1:])
    print(f"pump line holds {len(pump)} values")
    assert float(pump["ipump"]) == pytest.approx(10e-6)
    assert float(pump["up_scale"]) == pytest.approx(1.08)
    assert float(pump["dn_scale"]) == pytest.approx(1.10)
    assert float(pump["iunit"]) == pytest.approx(7.5e-6)
    assert float(pump["unit0"]) == pytest.approx(1.0)
    assert float(pump["unit31"]) == pytest.approx(1.031)
    assert len(pump) == 37
    filter_values = dict(field.split("=") for field in continuation(text, "Xfilter").split()[1:])
    assert {key: float(value) for key, value in filter_values.items()} == pytest.approx(
        {"c1": 77.5e-12, "r1": 6.97e3, "c2": 7.71e-12, "r3": 5.11e3, "c3": 0.83e-12})


def test_deck_keeps_only_the_record():
    text = deck()
    control = text[text.index(".control"):]
    assert "set num_threads=1" in control
    tran = next(line for line in control.splitlines() if line.startswith("tran"))
    step, stop, save, limit = (float(field) for field in tran.split()[1:])
    assert (stop, save, limit) == pytest.approx((8.55e-6, 2.15e-6, 5e-12))
    assert "wrdata record.txt v(outp) v(div) v(ref_pfd)" in control
    assert control.count(".control") == 1 and text.count(".endc") == 1


def test_deck_options():
    assert ".option reltol=1e-5" in deck().splitlines()
    values = good_values()
    text = modelcheck.fill_deck(WORD, values, True, 2.7e-9, 8.55e-6, 2.15e-6, 150e-9, "record.txt", options=())
    assert not any(line.startswith(".option reltol") for line in text.splitlines())
    with pytest.raises(modelcheck.ModelCheckError):
        modelcheck.fill_deck(WORD, values, True, 2.7e-9, 8.55e-6, 2.15e-6, 150e-9, "record.txt",
                             options=("reltol 1e-5",))


def test_deck_without_a_parameter_fails(tmp_path):
    broken = tmp_path / "loop_model.sp"
    broken.write_text(modelcheck.MODEL_DECK.read_text().replace(".param tcompare=150n", ""))
    with pytest.raises(modelcheck.ModelCheckError, match="tcompare"):
        modelcheck.fill_deck(WORD, good_values(), True, 2.7e-9, 8.55e-6, 2.15e-6, 150e-9, "record.txt",
                             deck=broken)


def test_deck_without_the_filter_instance_fails(tmp_path):
    broken = tmp_path / "loop_model.sp"
    broken.write_text("\n".join(line for line in modelcheck.MODEL_DECK.read_text().splitlines()
                                if not line.startswith("Xfilter")) + "\n")
    with pytest.raises(modelcheck.ModelCheckError, match="Xfilter"):
        modelcheck.fill_deck(WORD, good_values(), True, 2.7e-9, 8.55e-6, 2.15e-6, 150e-9, "record.txt",
                             deck=broken)


@pytest.mark.parametrize("span", [(2.7e-9, 2e-6, 2.15e-6), (20e-9, 8.55e-6, 2.15e-6), (-1e-12, 8.55e-6, 2.15e-6)])
def test_bad_span_fails(span):
    tdiv0, stop, save = span
    with pytest.raises(modelcheck.ModelCheckError):
        modelcheck.fill_deck(WORD, good_values(), True, tdiv0, stop, save, 150e-9, "record.txt")


# Values

@pytest.mark.parametrize("change", [
    {"unit31": None},
    {"c4": 1e-12},
    {"r1": -6.97e3},
    {"kvco": 0.0},
    {"iunit": float("nan")},
    {"c2": float("inf")},
    {"up_scale": "1.08"},
    {"ipump": True},
    {"gain": 186.5},
    {"gain": 256},
    {"gain": 0},
    {"f0": 900e6},
    {"v0": 1.9},
])
def test_bad_values_fail(change):
    values = good_values()
    for key, value in change.items():
        if value is None:
            del values[key]
        else:
            values[key] = value
    with pytest.raises(modelcheck.ModelCheckError):
        modelcheck.fill_deck(WORD, values, True, 2.7e-9, 8.55e-6, 2.15e-6, 150e-9, "record.txt")


def test_values_that_are_not_a_dict_fail():
    with pytest.raises(modelcheck.ModelCheckError):
        modelcheck.check_values(list(good_values().items()))


def test_control_voltage_follows_the_law():
    values = modelcheck.check_values(good_values())
    values["f0"] = 650e6
    assert modelcheck.control_voltage(WORD, values) == pytest.approx(0.818 + 3.125e6 / 144.1e6)
    values["f0"] = 656.25e6
    assert modelcheck.control_voltage(WORD, values) == pytest.approx(0.818 - 3.125e6 / 144.1e6)


# Word and record

@pytest.mark.parametrize("word, expected", [(13.0625, (13, 65536)), (13.03125, (13, 32768)), (10.0, (10, 0)),
                                            (15.99, (15, 1038090)), (16.0, (16, 0))])
def test_split_word(word, expected):
    assert modelcheck.split_word(word) == expected


@pytest.mark.parametrize("word", [9.99, 16.001, 16 + 2 ** -20, float("nan"), "13.0625x", None])
def test_bad_word_fails(word):
    with pytest.raises(modelcheck.ModelCheckError):
        modelcheck.split_word(word)


@pytest.mark.parametrize("fraction, period", [(0, 1), (524288, 4), (65536, 32), (32768, 64), (49152, 128)])
def test_pattern_period(fraction, period):
    assert modelcheck.pattern_period(fraction) == period


def test_record_keeps_the_tones_apart():
    cycles = modelcheck.record_cycles(WORD)
    record = cycles * modelcheck.T_REF
    lowest, above = modelcheck.F_REF / 32, 2 * modelcheck.F_REF / 32
    print(f"record {cycles} cycles, {record * 1e6:.2f} us: tone at bin {lowest * record:.1f}, band top at bin "
          f"{modelcheck.BAND[1] * record:.1f}, first tone above the band at bin {above * record:.1f}")
    assert cycles == 736 and cycles % 32 == 0
    assert lowest * record == pytest.approx(23.0)
    assert lowest * record >= 2 * modelcheck.spectrum.LOBE_BINS
    assert above * record - modelcheck.WINDOW_LOBE >= modelcheck.BAND[1] * record + modelcheck.spectrum.LOBE_BINS

    # One period less brings that tone's lobe within reach of the band
    shorter = record - 32 * modelcheck.T_REF
    assert above * shorter - modelcheck.WINDOW_LOBE < modelcheck.BAND[1] * shorter + modelcheck.spectrum.LOBE_BINS


def test_record_of_a_longer_pattern():
    # Period 64, tones 0.78 MHz apart, the first above the band again at 3.125 MHz
    assert modelcheck.record_cycles(13.03125) == 768
    # Period 4, the first tone at 12.5 MHz, ten periods
    assert modelcheck.record_cycles(13.5) == 48


def test_timeline_keeps_the_settling_out():
    save, stop = modelcheck.timeline(WORD)
    assert save == pytest.approx(150e-9 + 100 * 20e-9)
    assert stop - save == pytest.approx(736 * 20e-9)


@pytest.mark.parametrize("word", [15.99, 13 + 3 / 256, 13 + 3 / 64])
def test_word_with_a_long_pattern_fails(word):
    with pytest.raises(modelcheck.ModelCheckError):
        modelcheck.record_cycles(word)


# Measurements

@pytest.mark.parametrize("order", [1, -1])
def test_mean_edge_phase_across_the_wrap(order):
    # Edges 0.5 ns before and 0.7 ns after the period boundary average to 0.1 ns past it
    edges = np.array([19.5e-9, 40.7e-9, 59.5e-9, 80.7e-9])[::order]
    assert modelcheck.mean_edge_phase(edges) == pytest.approx(0.1e-9, abs=1e-15)


def test_mean_edge_phase_known():
    edges = np.arange(32) * 20e-9 + 2.7e-9 + 1.5e-9 * np.sin(2 * np.pi * np.arange(32) / 32)
    assert modelcheck.mean_edge_phase(edges) == pytest.approx(2.7e-9, abs=1e-15)


def test_mean_edge_phase_without_edges_fails():
    with pytest.raises(modelcheck.ModelCheckError):
        modelcheck.mean_edge_phase([])


def test_comparison_errors_sign():
    ref = np.arange(5) * 20e-9 + 2.5e-9
    div = ref + np.array([0.3e-9, -0.2e-9, 1.0e-9, -3.0e-9, 0.0])
    errors = modelcheck.comparison_errors(ref, div)
    assert errors == pytest.approx([0.3e-9, -0.2e-9, 1.0e-9, -3.0e-9, 0.0], abs=1e-18)


def test_comparison_without_its_divider_edge_fails():
    ref = np.arange(5) * 20e-9 + 2.5e-9
    div = np.delete(ref, 2)
    with pytest.raises(modelcheck.ModelCheckError):
        modelcheck.comparison_errors(ref, div)


def modulated_waves(path, offset, level_dbc, cycles, f_carrier=WORD * 50e6, step=40e-12):
    """A wrdata file of outp phase-modulated by one tone, with div and ref_pfd in lock at 50 MHz."""
    time = np.arange(0, cycles * 20e-9, step) + 1e-9
    beta = 2 * 10 ** (level_dbc / 20)
    phase = 2 * np.pi * f_carrier * time + beta * np.sin(2 * np.pi * offset * time)
    outp = 0.9 * (1 + np.tanh(4 * np.sin(phase)))
    reference = 0.9 * (1 + np.tanh(8 * np.sin(2 * np.pi * 50e6 * (time - 2.5e-9))))
    divider = 0.9 * (1 + np.tanh(8 * np.sin(2 * np.pi * 50e6 * (time - 2.6e-9))))
    rows = np.column_stack([time, outp, divider, reference])
    text = "time v(outp) v(div) v(ref_pfd)\n" + "".join(" ".join(f"{value:.15e}" for value in row) + "\n"
                                                      for row in rows)
    path.write_text(text)


@pytest.mark.parametrize("offset, level", [(1.875e6, -40.0), (2.1875e6, -55.0)])
def test_record_spur_known_tone(tmp_path, offset, level):
    modulated_waves(tmp_path / "record.txt", offset, level, 160)
    spur = modelcheck.record_spur(tmp_path, "record.txt", WORD, 160, print)
    print(f"tone {level} dBc at {offset / 1e6} MHz measured {spur.level_dbc:.2f} dBc at {spur.offset_hz / 1e6:.4f} MHz")
    assert spur.level_dbc == pytest.approx(level, abs=0.2)
    assert spur.offset_hz == pytest.approx(offset, rel=0.01)
    assert (tmp_path / "outp_edges.txt").is_file() and not (tmp_path / "record.txt").exists()


def test_record_spur_wrong_cycle_count_fails(tmp_path):
    modulated_waves(tmp_path / "record.txt", 1.5625e6, -40.0, 160)
    with pytest.raises(modelcheck.ModelCheckError):
        modelcheck.record_spur(tmp_path, "record.txt", WORD, 320, print)


def test_missing_waveform_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        modelcheck.record_spur(tmp_path, "record.txt", WORD, 320, print)


def test_truncated_waveform_file_fails(tmp_path):
    modulated_waves(tmp_path / "record.txt", 1.5625e6, -40.0, 160)
    text = (tmp_path / "record.txt").read_text()
    (tmp_path / "record.txt").write_text(text[: len(text) // 2])
    with pytest.raises(MeasureError):
        modelcheck.record_spur(tmp_path, "record.txt", WORD, 160, print)


def test_missing_edge_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        modelcheck.spur_from_edges(tmp_path / "outp_edges.txt", WORD)


def test_garbled_edge_file_fails(tmp_path):
    path = tmp_path / "outp_edges.txt"
    path.write_text("".join(f"{k / 653.125e6:.17g}\n" for k in range(5000)).replace("e-07\n", "e-07x\n", 1))
    with pytest.raises(MeasureError):
        modelcheck.spur_from_edges(path, WORD)


def test_missing_tool_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(modelcheck.shutil, "which", lambda name: None)
    with pytest.raises(modelcheck.ModelCheckError, match="not found"):
        modelcheck.prepare_folder(tmp_path / "run")


def test_trial_values_are_complete(tmp_path):
    # Bands 10 % apart, each 0.22 f per volt about its centre
    table = tmp_path / "tuning.csv"
    rows = [f"{band},{vctrl},{300e6 * 1.1 ** band * (1 + 0.22 * (vctrl - 0.9)):.6e}"
            for band in range(16) for vctrl in (0.5, 0.9, 1.3)]
    table.write_text("band,vctrl,f_hz\n" + "\n".join(rows) + "\n")
    band, values = modelcheck.trial_values(table, WORD)
    print(f"band {band}, v0 {values['v0']:.3f} V, kvco {values['kvco'] / 1e6:.1f} MHz/V")
    assert band == 8
    assert modelcheck.control_voltage(WORD, modelcheck.check_values(values)) == pytest.approx(values["v0"])
    assert values["kvco"] == pytest.approx(0.22 * 300e6 * 1.1 ** 8, rel=1e-6)
    units = np.array([values[f"unit{k}"] for k in range(32)])
    assert 0.005 < units.std() < 0.015
    assert math.isclose(values["f0"], WORD * 50e6)
