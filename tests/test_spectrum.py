# Phase spectrum tests

import numpy as np
import pytest

from fnpll.measure import MeasureError
from fnpll import spectrum
from fnpll.spectrum import excess_phase, read_edges, spur_level_dbc

F_VCO = 800e6


def modulated_edges(f_carrier, tones, duration):
    """Rising edges of a carrier phase-modulated by (offset, level in dBc) tones."""
    cycles = np.arange(int(duration * f_carrier))
    deviations = [(offset, 2 * 10 ** (level / 20)) for offset, level in tones]
    times = cycles / f_carrier

    # Solve 2 pi f t + sum(beta sin(2 pi fm t)) = 2 pi k by fixed-point steps
    for _ in range(8):
        phase = sum(beta * np.sin(2 * np.pi * offset * times) for offset, beta in deviations)
        times = (cycles - phase / (2 * np.pi)) / f_carrier
    return times


def write_edges(path, edges):
    path.write_text("".join(f"{edge:.17g}\n" for edge in edges))


# Excess phase

def test_excess_phase_sign_and_size():
    # An edge 10 ps early is +2 pi x 0.008 rad at 800 MHz
    edges = np.arange(1000) / F_VCO
    edges[500] -= 10e-12
    phase = excess_phase(edges, F_VCO)
    print(f"excess phase at the moved edge {phase[500]:.5f} rad")
    assert phase[500] == pytest.approx(2 * np.pi * 10e-12 * F_VCO, rel=0.01)
    assert np.abs(np.delete(phase, 500)).max() < 1e-4


def test_excess_phase_ignores_frequency_offset():
    edges = np.arange(4000) / (F_VCO * (1 + 300e-6))
    phase = excess_phase(edges, F_VCO)
    print(f"largest excess phase with a 300 ppm offset {np.abs(phase).max():.2e} rad")
    assert np.abs(phase).max() < 1e-9


# Tone levels

@pytest.mark.parametrize("offset, level", [(300e3, -40.0), (310e3, -40.0), (1.37e6, -55.0), (50e6, -60.0)])
def test_single_tone(offset, level):
    edges = modulated_edges(F_VCO, [(offset, level)], 40e-6)
    spur = spur_level_dbc(edges, F_VCO, 100e3, 100e6)
    print(f"tone {level:.0f} dBc at {offset / 1e3:.0f} kHz: "
          f"measured {spur.level_dbc:.3f} dBc at {spur.offset_hz / 1e3:.2f} kHz")
    assert spur.level_dbc == pytest.approx(level, abs=0.5)
    assert spur.offset_hz == pytest.approx(offset, abs=25e3)


def test_tone_read_from_file(tmp_path):
    path = tmp_path / "edges.txt"
    write_edges(path, modulated_edges(F_VCO, [(300e3, -40.0)], 20e-6))
    spur = spur_level_dbc(read_edges(path), F_VCO, 100e3, 10e6)
    print(f"from file: {spur.level_dbc:.3f} dBc at {spur.offset_hz / 1e3:.2f} kHz")
    assert spur.level_dbc == pytest.approx(-40.0, abs=0.5)
    assert spur.offset_hz == pytest.approx(300e3, abs=25e3)


@pytest.mark.parametrize("levels", [(-40.0, -50.0), (-50.0, -40.0)])
def test_two_tones_worst_is_picked(levels):
    offsets = (300e3, 1.1e6)
    edges = modulated_edges(F_VCO, list(zip(offsets, levels)), 40e-6)
    spur = spur_level_dbc(edges, F_VCO, 100e3, 10e6)
    worst = int(np.argmax(levels))
    print(f"tones {levels} dBc at {offsets} Hz: picked {spur.level_dbc:.3f} dBc "
          f"at {spur.offset_hz / 1e3:.2f} kHz")
    assert spur.level_dbc == pytest.approx(levels[worst], abs=0.5)
    assert spur.offset_hz == pytest.approx(offsets[worst], abs=25e3)


def test_band_excludes_stronger_tone():
    edges = modulated_edges(F_VCO, [(300e3, -40.0), (2e6, -60.0)], 40e-6)
    spur = spur_level_dbc(edges, F_VCO, 1e6, 10e6)
    print(f"band 1 to 10 MHz: {spur.level_dbc:.3f} dBc at {spur.offset_hz / 1e3:.2f} kHz")
    assert spur.level_dbc == pytest.approx(-60.0, abs=0.5)
    assert spur.offset_hz == pytest.approx(2e6, abs=25e3)


def test_frequency_offset_does_not_add_spur():
    edges = modulated_edges(F_VCO * (1 + 50e-6), [(500e3, -70.0)], 40e-6)
    spur = spur_level_dbc(edges, F_VCO, 100e3, 10e6)
    print(f"50 ppm off nominal: {spur.level_dbc:.3f} dBc at {spur.offset_hz / 1e3:.2f} kHz")
    assert spur.level_dbc == pytest.approx(-70.0, abs=0.5)


def test_band_inside_dc_lobe_raises():
    edges = modulated_edges(F_VCO, [(300e3, -40.0)], 10e-6)
    with pytest.raises(MeasureError):
        spur_level_dbc(edges, F_VCO, 10e3, 200e3)


def test_band_above_nyquist_raises():
    edges = modulated_edges(F_VCO, [(300e3, -40.0)], 10e-6)
    with pytest.raises(MeasureError):
        spur_level_dbc(edges, F_VCO, 100e3, 500e6)


def test_too_few_edges_raises():
    with pytest.raises(MeasureError):
        spur_level_dbc(np.arange(20) / F_VCO, F_VCO, 1e6, 10e6)


# Uniformly sampled phase

RATE = 50e6


def phase_tones(tones, count=16384, noise=0.0, seed=1):
    """Phase sequence at RATE holding (offset, level in dBc) tones and white noise of rms noise."""
    n = np.arange(count)
    phase = sum(2 * 10 ** (level / 20) * np.sin(2 * np.pi * offset * n / RATE + 0.3)
                for offset, level in tones)
    return phase + noise * np.random.default_rng(seed).standard_normal(count)


@pytest.mark.parametrize("offset, level", [(150e3, -45.0), (1.2345e6, -60.0), (2.4e6, -35.0)])
def test_sequence_single_tone(offset, level):
    spur = spectrum.sequence_spur_dbc(phase_tones([(offset, level)]), RATE, 100e3, 2.5e6)
    print(f"tone {level:.0f} dBc at {offset / 1e3:.0f} kHz: measured {spur.level_dbc:.3f} dBc "
          f"at {spur.offset_hz / 1e3:.2f} kHz")
    assert spur.level_dbc == pytest.approx(level, abs=0.2)
    assert spur.offset_hz == pytest.approx(offset, abs=5e3)


@pytest.mark.parametrize("levels", [(-40.0, -50.0), (-50.0, -40.0)])
def test_sequence_worst_tone_is_picked(levels):
    offsets = (300e3, 1.9e6)
    spur = spectrum.sequence_spur_dbc(phase_tones(list(zip(offsets, levels))), RATE, 100e3, 2.5e6)
    worst = int(np.argmax(levels))
    assert spur.level_dbc == pytest.approx(levels[worst], abs=0.2)
    assert spur.offset_hz == pytest.approx(offsets[worst], abs=5e3)


def test_sequence_ignores_a_phase_ramp():
    ramp = 1e-3 * np.arange(16384)
    spur = spectrum.sequence_spur_dbc(phase_tones([(700e3, -70.0)]) + ramp, RATE, 100e3, 2.5e6)
    assert spur.level_dbc == pytest.approx(-70.0, abs=0.3)


@pytest.mark.parametrize("phase, rate", [
    (np.zeros(20), RATE),
    (np.full(1000, np.nan), RATE),
    (np.zeros((2, 500)), RATE),
    (np.zeros(1000), 0.0),
])
def test_sequence_refuses_bad_input(phase, rate):
    with pytest.raises(MeasureError):
        spectrum.sequence_spur_dbc(phase, rate, 100e3, 2.5e6)


def test_sequence_of_zeros_has_no_peak():
    with pytest.raises(spectrum.NoPeakError):
        spectrum.sequence_spur_dbc(np.zeros(4096), RATE, 100e3, 2.5e6)


def test_sequence_band_above_nyquist_raises():
    with pytest.raises(MeasureError):
        spectrum.sequence_spur_dbc(phase_tones([(1e6, -40.0)]), RATE, 100e3, 30e6)


def test_floor_of_white_noise():
    # White noise of variance s^2 gives each bin s^2 / count, so a lobe of 11 bins 11 s^2 / count
    count = 16384
    phase = phase_tones([(1e6, -40.0)], count, noise=1e-3)
    frequency, bins, window_power = spectrum.sequence_spectrum(phase, RATE)
    floor = spectrum.floor_dbc(frequency, bins, count, window_power, 1e6)
    expected = 10 * np.log10(11 * 1e-6 / count)
    print(f"floor {floor:.2f} dBc, expected {expected:.2f}")
    assert floor == pytest.approx(expected, abs=1.5)


def test_band_with_only_a_skirt():
    # Bins that fall steadily through the band hold no peak, and the ceiling is the lobe at its low end
    count = 16384
    frequency = np.fft.rfftfreq(count, 1.0 / RATE)
    bins = 1e-3 / (1 + frequency / 1e4)
    window_power = 0.26 * count
    with pytest.raises(spectrum.NoPeakError):
        spectrum.largest_tone(frequency, bins, count, window_power, 100e3, 2.5e6)
    ceiling = spectrum.band_ceiling(frequency, bins, count, window_power, 100e3, 2.5e6)
    start = int(np.argmin(np.abs(frequency - 100e3)))
    expected = 10 * np.log10(np.sum(bins[start - 5:start + 6] ** 2) / (count * window_power))
    print(f"ceiling {ceiling.level_dbc:.2f} dBc at {ceiling.offset_hz / 1e3:.1f} kHz, expected {expected:.2f}")
    assert ceiling.offset_hz == pytest.approx(frequency[start])
    assert ceiling.level_dbc == pytest.approx(expected, abs=1e-9)
    with pytest.raises(MeasureError):
        spectrum.band_ceiling(frequency, bins, count, window_power, 1e3, 5e3)


def test_lobe_at_an_offset():
    count = 16384
    frequency, bins, window_power = spectrum.sequence_spectrum(
        phase_tones([(600e3, -45.0), (1.5e6, -60.0)], count), RATE)
    assert spectrum.lobe_dbc(frequency, bins, count, window_power, 1.5e6) == pytest.approx(-60.0, abs=0.2)
    assert spectrum.lobe_dbc(frequency, bins, count, window_power, 600e3) == pytest.approx(-45.0, abs=0.2)
    with pytest.raises(MeasureError):
        spectrum.lobe_dbc(frequency, bins, count, window_power, 5e3)


def test_bin_levels_sum_to_the_tone():
    count = 16384
    frequency, bins, window_power = spectrum.sequence_spectrum(phase_tones([(1e6, -50.0)], count), RATE)
    levels = spectrum.bin_levels_dbc(bins, count, window_power)
    centre = int(np.argmax(levels))
    total = 10 * np.log10(np.sum(10 ** (levels[centre - 5:centre + 6] / 10)))
    assert total == pytest.approx(-50.0, abs=0.1)


# Edge files

GOOD = "".join(f"{k / F_VCO:.17g}\n" for k in range(200))

BROKEN = {
    "empty": "",
    "blank lines": "\n\n\n",
    "truncated mid number": GOOD[:-9],
    "garbled line": GOOD[:400] + "1.2345e-9x\n" + GOOD[400:],
    "two numbers a line": GOOD + "1e-6 2e-6\n",
    "nan": GOOD + "nan\n",
    "out of order": "1e-9\n3e-9\n2e-9\n",
    "repeated edge": "1e-9\n2e-9\n2e-9\n",
}


def test_edge_file_reads(tmp_path):
    path = tmp_path / "edges.txt"
    path.write_text(GOOD)
    edges = read_edges(path)
    print(f"read {len(edges)} edges")
    assert len(edges) == 200
    assert edges[-1] == pytest.approx(199 / F_VCO, rel=1e-15)


@pytest.mark.parametrize("name", sorted(BROKEN))
def test_edge_file_broken_raises(tmp_path, name):
    path = tmp_path / "edges.txt"
    path.write_text(BROKEN[name])
    print(f"broken edge file: {name}")
    with pytest.raises(MeasureError):
        read_edges(path)


def test_edge_file_missing_raises(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        read_edges(tmp_path / "absent.txt")
