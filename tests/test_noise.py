# Noise budget tests

import numpy as np
import pytest

from fnpll import noise


def write(path, text):
    path.write_text(text)
    return path


# Tables

def test_read_table_keeps_columns_and_drops_repeated_scale(tmp_path):
    path = write(tmp_path / "n.txt", " frequency frequency onoise_spectrum\n 1e3 1e3 2e-9\n 1e4 1e4 1e-9\n")
    table = noise.read_table(path, "frequency")
    assert list(table) == ["frequency", "onoise_spectrum"]
    assert table["onoise_spectrum"][1] == pytest.approx(1e-9)


@pytest.mark.parametrize("text", [
    "",
    " frequency onoise_spectrum\n 1e3 2e-9",
    " frequency onoise_spectrum\n 1e3 nan\n",
    " frequency onoise_spectrum\n 1e3 x\n",
    " frequency onoise_spectrum\n 1e3\n",
    " time onoise_spectrum\n 1e3 2e-9\n",
    " frequency onoise_spectrum\n",
])
def test_read_table_refuses_bad_files(tmp_path, text):
    with pytest.raises(noise.NoiseError):
        noise.read_table(write(tmp_path / "n.txt", text), "frequency")


def test_read_table_refuses_missing_file(tmp_path):
    with pytest.raises(noise.NoiseError):
        noise.read_table(tmp_path / "absent.txt", "frequency")


def test_split_contributions_sorts_white_and_flicker():
    table = {
        "frequency": np.array([1e4]),
        "onoise_spectrum": np.array([5.0]),
        "onoise.m.xa.msky130_fd_pr__nfet_01v8": np.array([5.0]),
        "onoise.m.xa.msky130_fd_pr__nfet_01v8.id": np.array([3.0]),
        "onoise.m.xa.msky130_fd_pr__nfet_01v8.rd": np.array([1.0]),
        "onoise.m.xa.msky130_fd_pr__nfet_01v8.1overf": np.array([4.0]),
        "onoise_r.xb.x0.rbody": np.array([2.0]),
        "onoise_r.xb.x0.rbody_thermal": np.array([2.0]),
    }
    devices = noise.split_contributions(table)
    assert set(devices) == {"onoise.m.xa.msky130_fd_pr__nfet_01v8", "onoise_r.xb.x0.rbody"}
    white, flicker = devices["onoise.m.xa.msky130_fd_pr__nfet_01v8"]
    assert white[0] == pytest.approx(10.0)
    assert flicker[0] == pytest.approx(16.0)
    assert devices["onoise_r.xb.x0.rbody"][0][0] == pytest.approx(4.0)


def test_split_contributions_needs_device_parts():
    with pytest.raises(noise.NoiseError):
        noise.split_contributions({"frequency": np.array([1.0]), "onoise_spectrum": np.array([1.0])})


# Impulse sensitivity

def kicked_ring(shifts, period=1e-9, spacing=5.3, start=10e-9, count=200):
    # Edges of a free ring and of a copy whose phase jumps by each shift at each kick
    ref = start - 5e-9 + period * np.arange(count)
    kicks = start + spacing * period * np.arange(len(shifts))
    jumps = np.array([np.sum(shifts[kicks < edge]) for edge in ref])
    return ref, ref - jumps / (2 * np.pi) * period, kicks


def test_kick_phase_shifts_recovers_each_kick_with_its_sign():
    shifts = np.array([0.01, -0.004, 0.02, 0.0, -0.015])
    ref, kicked, kicks = kicked_ring(shifts)
    found, period = noise.kick_phase_shifts(ref, kicked, kicks)
    assert period == pytest.approx(1e-9)
    assert found == pytest.approx(shifts, abs=1e-9)


def test_kick_phase_shifts_late_edges_are_a_negative_shift():
    ref = np.arange(100) * 1e-9
    kicked = ref + np.where(ref > 20.5e-9, 10e-12, 0.0)
    found, _ = noise.kick_phase_shifts(ref, kicked, np.array([20.5e-9, 40.5e-9]))
    assert found[0] == pytest.approx(-2 * np.pi * 0.01, rel=1e-6)
    assert found[1] == pytest.approx(0.0, abs=1e-9)


def test_kick_phase_shifts_refuses_drift_and_short_records():
    ref = np.arange(100) * 1e-9
    with pytest.raises(noise.NoiseError):
        noise.kick_phase_shifts(ref, ref + 0.4e-9, np.array([20e-9, 40e-9]))
    with pytest.raises(noise.NoiseError):
        noise.kick_phase_shifts(ref[:3], ref[:3], np.array([1e-9, 2e-9]))


def test_kick_phases_measures_from_the_last_rising_crossing():
    edges = np.arange(10) * 2e-9 + 0.5e-9
    assert noise.kick_phases(edges, np.array([1.0e-9, 4.0e-9])) == pytest.approx([0.25, 0.75])
    with pytest.raises(noise.NoiseError):
        noise.kick_phases(edges, np.array([0.1e-9]))


def test_linearity_error_in_both_orders():
    small = np.array([1.0, -2.0, 0.5])
    assert noise.linearity_error(small, 2 * small, 2.0) == pytest.approx(0.0)
    assert noise.linearity_error(small, 2 * small + np.array([0, 0.4, 0]), 2.0) == pytest.approx(0.1)
    with pytest.raises(noise.NoiseError):
        noise.linearity_error(small, small[:2], 2.0)


# Ring phase noise

def test_white_coefficient_from_a_flat_sensitivity():
    phase = np.arange(16) / 16
    a, b = noise.ring_noise_coefficients(phase, np.full(16, 2e12), phase, np.full(16, 1e-22), {}, 1e4, 8)
    assert a == pytest.approx(8 * 4e24 * 1e-22 / (2 * np.pi) ** 2)
    assert b == 0


def test_flicker_cancels_for_an_odd_sensitivity_and_adds_for_an_even_one():
    phase = np.arange(32) / 32
    odd = 1e12 * np.sin(2 * np.pi * phase)
    flicker = {"device": np.full(32, 1e-20)}
    _, b_odd = noise.ring_noise_coefficients(phase, odd, phase, np.zeros(32), flicker, 1e4, 8)
    _, b_even = noise.ring_noise_coefficients(phase, odd + 1e12, phase, np.zeros(32), flicker, 1e4, 8)
    assert b_odd == pytest.approx(0.0, abs=1e-12 * b_even)
    assert b_even == pytest.approx(8 * (1e12 * np.sqrt(1e-20 * 1e4)) ** 2 / (2 * np.pi) ** 2)


def test_flicker_of_devices_adds_in_power():
    phase = np.arange(8) / 8
    one = {"a": np.full(8, 1e-20)}
    two = {"a": np.full(8, 1e-20), "b": np.full(8, 1e-20)}
    _, b_one = noise.ring_noise_coefficients(phase, np.ones(8), phase, np.zeros(8), one, 1e4, 1)
    _, b_two = noise.ring_noise_coefficients(phase, np.ones(8), phase, np.zeros(8), two, 1e4, 1)
    assert b_two == pytest.approx(2 * b_one)


def test_ring_phase_noise_slopes():
    psd = noise.ring_phase_noise(np.array([1e5, 1e6]), (1.0, 0.0))
    assert psd[0] / psd[1] == pytest.approx(100)
    psd = noise.ring_phase_noise(np.array([1e5, 1e6]), (0.0, 1.0))
    assert psd[0] / psd[1] == pytest.approx(1000)


def test_supply_phase_noise():
    psd = noise.supply_phase_noise(np.array([1e6]), np.array([1e-18]), 2e12)
    assert psd[0] == pytest.approx(4e24 * 1e-18 / 1e12)


# Loop sources

def test_gated_psd_scales_white_by_duty_and_slow_part_by_its_square():
    psd = noise.gated_psd(np.array([5.0, 1.0]), 1.0, 0.25)
    assert psd == pytest.approx([0.25 + 0.0625 * 4, 0.25])
    with pytest.raises(noise.NoiseError):
        noise.gated_psd(np.array([1.0]), 1.0, 1.5)


def test_resistor_psd():
    assert noise.resistor_psd(1e3, 26.85) == pytest.approx(4 * 1.380649e-23 * 300 * 1e3)
    with pytest.raises(noise.NoiseError):
        noise.resistor_psd(-1.0, 27)


def test_charge_sequences_cancel_and_keep_the_doublet_sign():
    dphi = np.tile([0.5, -0.5, 1.0, -1.0], 8)
    t_vco = 1e-9
    i_pump = 100e-6
    units = 16 + dphi * i_pump * t_vco / 25e-15
    residual, dipole, timing = noise.charge_sequences(dphi, units, t_vco, i_pump, 25e-15)
    assert residual == pytest.approx(np.zeros(32), abs=1e-20)
    assert timing == pytest.approx(dphi * t_vco)
    assert np.all(dipole > 0)
    assert dipole[2] == pytest.approx(i_pump * 1e-9 * 1e-9 / 2)


def test_charge_sequences_settle_a_constant_offset():
    dphi = np.zeros(32)
    residual, _, timing = noise.charge_sequences(dphi, np.full(32, 17.0), 1e-9, 100e-6, 25e-15)
    assert np.mean(residual) == pytest.approx(0.0, abs=1e-22)
    assert timing[0] == pytest.approx(25e-15 / 100e-6)
    with pytest.raises(noise.NoiseError):
        noise.charge_sequences(dphi[:4], np.full(4, 16.0), 1e-9, 100e-6, 25e-15)


def straight_charges(i_up, i_down, q_unit, standing=0.0):
    # Charge curves of a pump with its own slope each way and a DAC line
    def charges(timing, codes):
        return standing + np.where(timing >= 0, i_up, i_down) * timing, -q_unit * codes
    return charges


def test_fitted_sequences_agree_with_straight_charges():
    dphi = np.sin(np.arange(64) * 0.7) * 1.5
    t_vco = 1.25e-9
    units = 16 + np.round(dphi * 100e-6 * t_vco / 25e-15)
    residual, dipole, timing = noise.fitted_charge_sequences(dphi, units, t_vco, straight_charges(100e-6, 100e-6, 25e-15),
                                                             100e-6)
    expected, expected_dipole, expected_timing = noise.charge_sequences(dphi, units, t_vco, 100e-6, 25e-15)
    print(f"residual {np.std(residual) * 1e15:.3f} fC rms against {np.std(expected) * 1e15:.3f} fC")
    assert residual == pytest.approx(expected, abs=1e-21)
    assert timing == pytest.approx(expected_timing, abs=1e-16)
    assert dipole == pytest.approx(expected_dipole, rel=1e-6, abs=1e-32)


@pytest.mark.parametrize("i_up, i_down", [(105e-6, 95e-6), (95e-6, 105e-6)])
def test_fitted_sequences_settle_a_split_pump_and_a_standing_charge(i_up, i_down):
    dphi = np.tile([0.8, -0.8, 1.6, -1.6], 8)
    units = np.full(32, 16.0)
    charges = straight_charges(i_up, i_down, 25e-15, standing=-2e-15)
    residual, dipole, timing = noise.fitted_charge_sequences(dphi, units, 1e-9, charges, 100e-6)
    print(f"up {i_up * 1e6:.0f} uA, down {i_down * 1e6:.0f} uA: offset {np.mean(timing) * 1e12:+.2f} ps")
    assert np.mean(residual) == pytest.approx(0.0, abs=1e-21)
    # The pump makes up the standing charge, and the stronger side moves the lock point against itself
    shift = np.mean(timing)
    pump = np.mean(np.where(dphi * 1e-9 + shift >= 0, i_up, i_down) * (dphi * 1e-9 + shift))
    assert pump == pytest.approx(2e-15, rel=1e-6)
    assert np.sign(shift) == (1 if i_up < i_down else -1)
    # The dipole counts the pump's charge above its charge at zero error, half the timing after the comparison
    assert dipole[0] == pytest.approx(i_up * timing[0] ** 2 / 2 if timing[0] >= 0 else i_down * timing[0] ** 2 / 2)


def test_fitted_sequences_refuse_bad_input():
    dphi = np.zeros(32)
    charges = straight_charges(100e-6, 100e-6, 25e-15)
    with pytest.raises(noise.NoiseError):
        noise.fitted_charge_sequences(dphi[:8], np.full(8, 16.0), 1e-9, charges, 100e-6)
    with pytest.raises(noise.NoiseError):
        noise.fitted_charge_sequences(dphi, np.full(31, 16.0), 1e-9, charges, 100e-6)
    with pytest.raises(noise.NoiseError):
        noise.fitted_charge_sequences(dphi, np.full(32, 16.0), 1e-9, charges, -100e-6)

    # Charges that do not move with the timing never settle
    def stuck(timing, codes):
        return np.full_like(timing, 1e-15), np.zeros_like(codes)
    with pytest.raises(noise.NoiseError):
        noise.fitted_charge_sequences(dphi, np.full(32, 16.0), 1e-9, stuck, 100e-6)


def test_sequence_psd_of_white_noise():
    values = np.random.default_rng(1).normal(0.0, 3.0, 65536)
    frequency, psd = noise.sequence_psd(values, 50e6, segments=16)
    assert np.mean(psd[1:-1]) == pytest.approx(2 * 9.0 / 50e6, rel=0.03)


def test_charge_psd_of_white_charge_and_of_a_dipole():
    rng = np.random.default_rng(2)
    charge = rng.normal(0.0, 1e-15, 32768)
    frequency, psd = noise.charge_psd(charge, np.zeros_like(charge), 50e6, segments=8)
    assert np.mean(psd[1:-1]) == pytest.approx(2 * 1e-30 * 50e6, rel=0.05)
    frequency, psd = noise.charge_psd(np.zeros_like(charge), charge * 1e-9, 50e6, segments=8)
    middle = (frequency > 5e6) & (frequency < 20e6)
    expected = 2 * 1e-48 * 50e6 * (2 * np.pi * frequency[middle]) ** 2
    assert np.mean(psd[middle] / expected) == pytest.approx(1.0, rel=0.05)


# Integration

def test_integrate_band_of_a_flat_and_a_sloped_density():
    frequency = np.logspace(3, 8, 11)
    assert noise.integrate_band(frequency, np.full(11, 2.0), 1e4, 1e6) == pytest.approx(2 * 990e3, rel=1e-4)
    value = noise.integrate_band(frequency, 1e6 / frequency ** 2, 1e4, 1e6)
    assert value == pytest.approx(1e6 * (1 / 1e4 - 1 / 1e6), rel=1e-3)


def test_integrate_band_refuses_a_short_or_negative_density():
    frequency = np.logspace(4, 7, 10)
    with pytest.raises(noise.NoiseError):
        noise.integrate_band(frequency, np.ones(10), 1e3, 1e6)
    with pytest.raises(noise.NoiseError):
        noise.integrate_band(frequency, -np.ones(10), 1e4, 1e6)


def test_jitter_seconds_from_a_flat_phase_density():
    frequency = np.logspace(3, 8, 6)
    jitter = noise.jitter_seconds(frequency, np.full(6, 1e-12), 800e6, 10e3, 25e6)
    assert jitter == pytest.approx(np.sqrt(1e-12 * (25e6 - 10e3)) / (2 * np.pi * 800e6), rel=1e-4)


def test_single_sideband_is_half_the_phase_density():
    assert noise.single_sideband_dbc(np.array([2e-10])) == pytest.approx([-100.0])


def test_worst_in_both_orders():
    assert noise.worst({10.02: 12.0, 15.99: 9.0}) == (10.02, 12.0)
    assert noise.worst({15.99: 9.0, 10.02: 12.0}) == (10.02, 12.0)
    assert noise.worst({10.02: 9.0, 15.99: 12.0}) == (15.99, 12.0)
    with pytest.raises(noise.NoiseError):
        noise.worst({})


def test_band_average_smooths_a_fine_density_and_keeps_a_coarse_one():
    fine = np.linspace(1e3, 1e6, 10000)
    ripple = np.where(np.arange(10000) % 2 == 0, 1.0, 3.0)
    grid = np.array([1e4, 1e5, 5e5])
    assert noise.band_average(fine, ripple, grid) == pytest.approx([2.0, 2.0, 2.0], rel=0.01)
    coarse = np.array([1e3, 1e6])
    assert noise.band_average(coarse, np.array([1.0, 1e-6]), np.array([1e4]))[0] == pytest.approx(0.01)
