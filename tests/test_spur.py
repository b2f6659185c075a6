# Mixed-method spur tests

import numpy as np
import pytest

from fnpll import linear, pulsed, sequences, spectrum, spur
from fnpll.measure import MeasureError

F_REF = 50e6
FILTER = linear.Filter(6.5e3, 77.5e-12, 7.7e-12, 4.8e3, 0.83e-12)


def sequence(phase, enables=None, word=10.02):
    phase = np.asarray(phase, dtype=float)
    if enables is None:
        enables = np.full(len(phase), 0x0000FFFF, dtype=np.uint64)
    units = np.array([bin(int(value)).count("1") for value in enables], dtype=float)
    return sequences.Sequence(word, 187, True, np.full(len(phase), 10.0), phase, units, enables)


def straight_fit(code=9, up=108e-6, down=112e-6, unit=37.5e-15):
    errors = np.array([-1000, -300, -20, 0, 20, 300, 1000]) * 1e-12
    charges = np.where(errors >= 0, up * errors, down * errors)
    codes = np.array([-16, -8, 0, 8, 16.0])
    return pulsed.CodeFit(code, 0.9, up, down, 0.0, unit, 0.0, 0.0, errors, charges, codes, -unit * codes)


# Unit sweeps and mismatch

def sweep_text(source, units):
    rows = [f"{-1:.6e} {source:.9e}"] + [f"{index:.6e} {source - unit:.9e}" for index, unit in enumerate(units)]
    return "v-sweep i(vhold)\n" + "\n".join(rows) + "\n"


def test_unit_mismatch_reads_each_unit(tmp_path):
    nominal = np.full(32, 7.5e-6)
    drawn = nominal * (1 + 0.01 * np.arange(32) / 31)
    (tmp_path / "draw.txt").write_text(sweep_text(118e-6, drawn))
    (tmp_path / "nominal.txt").write_text(sweep_text(120e-6, nominal[:1]))
    mismatch = spur.unit_mismatch(spur.read_unit_sweep(tmp_path / "draw.txt"),
                                  spur.read_unit_sweep(tmp_path / "nominal.txt", units=1))
    print(f"units {mismatch.units[0]:.4f} to {mismatch.units[-1]:.4f}, source {mismatch.source:.4f}")
    assert mismatch.units[0] == pytest.approx(1.0, abs=1e-6)
    assert mismatch.units[-1] == pytest.approx(1.01, abs=1e-6)
    assert mismatch.source == pytest.approx(118 / 120, abs=1e-9)


@pytest.mark.parametrize("text", [
    "",
    "v-sweep i(vhold)\n",
    "v-sweep i(vhold)\n-1 1e-4\n0 9.2e-5\n",
    sweep_text(120e-6, np.full(32, 7.5e-6)).replace("9.", "x.", 1),
    sweep_text(120e-6, np.full(32, 7.5e-6)).replace("\n0.000000e+00 ", "\n5.000000e+00 ", 1),
    sweep_text(120e-6, np.full(32, 7.5e-6))[:-1],
    sweep_text(120e-6, np.full(32, 7.5e-6)).replace("-1.000000e+00 1.200000000e-04", "-1 nan"),
])
def test_unit_sweep_refuses_bad_tables(tmp_path, text):
    path = tmp_path / "units.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        spur.read_unit_sweep(path)


def test_unit_sweep_refuses_a_short_nominal_for_every_unit(tmp_path):
    path = tmp_path / "nominal.txt"
    path.write_text(sweep_text(120e-6, np.full(1, 7.5e-6)))
    with pytest.raises(MeasureError):
        spur.read_unit_sweep(path)


def test_unit_sweep_refuses_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        spur.read_unit_sweep(tmp_path / "absent.txt")


def test_unit_that_adds_current_fails():
    sweep = np.full(33, 112e-6)
    sweep[0] = 120e-6
    sweep[5] = 121e-6
    with pytest.raises(MeasureError):
        spur.unit_currents(sweep)


def test_mismatch_charge_sign_and_size():
    # Unit 3 at 1.02 takes 0.02 of a unit more while enabled, and the source at 1.01 gives 0.16 more
    scales = np.ones(32)
    scales[3] = 1.02
    mismatch = spur.Mismatch(scales, 1.01)
    enables = np.zeros((2, 32))
    enables[0, :16] = 1
    enables[1, 16:] = 1
    extra = spur.mismatch_charges(enables, mismatch, 40e-15)
    print(f"extra charge {extra * 1e15} fC")
    assert extra[0] == pytest.approx(40e-15 * (0.16 - 0.02))
    assert extra[1] == pytest.approx(40e-15 * 0.16)


def test_mismatch_refuses_wrong_sizes():
    with pytest.raises(MeasureError):
        spur.Mismatch(np.ones(31), 1.0)
    with pytest.raises(MeasureError):
        spur.Mismatch(np.ones(32), 0.0)


# Charge models

@pytest.mark.parametrize("up, down", [(100e-6, 120e-6), (120e-6, 100e-6)])
def test_line_charges_sides_and_reset(up, down):
    enables = np.zeros((3, 32))
    enables[:, :16] = 1
    enables[2, 16] = 1
    charges = spur.LineCharges(up, down, 250e-12, np.full(32, 7.5e-6), 16 * 7.5e-6, enables)
    pump, dac = charges(np.array([100e-12, -100e-12, 0.0]), np.zeros(3))
    print(f"up {up * 1e6:.0f} uA, down {down * 1e6:.0f} uA: pump {pump * 1e15} fC, DAC {dac * 1e15} fC")
    reset = (up - down) * 250e-12
    assert pump[0] == pytest.approx(up * 100e-12 + reset)
    assert pump[1] == pytest.approx(-down * 100e-12 + reset)
    assert dac[:2] == pytest.approx([0.0, 0.0], abs=1e-21)
    assert dac[2] == pytest.approx(-7.5e-6 * 5e-9)


def test_curve_charges_add_the_mismatch():
    fit = straight_fit()
    scales = np.ones(32)
    scales[0] = 1.05
    enables = np.zeros((16, 32))
    enables[:, :16] = 1
    charges = spur.CurveCharges(fit, spur.Mismatch(scales, 1.0), enables)
    pump, dac = charges(np.full(16, 20e-12), np.zeros(16))
    assert pump == pytest.approx(np.full(16, 108e-6 * 20e-12))
    assert dac == pytest.approx(np.full(16, -0.05 * 37.5e-15))


# Loop

def test_output_phase_of_a_charge_tone():
    # A charge tone of amplitude q on a bin gives q x rate x |H| at the output, shifted by H's angle
    count = 4096
    bin_index = 100
    frequency = bin_index * F_REF / count
    n = np.arange(count)
    charge = 1e-15 * np.cos(2 * np.pi * bin_index * n / count)
    loop = linear.Loop(FILTER, 110e-6, 110e6, 10.0)
    transfer = linear.pump_transfer(loop, np.array([frequency]))[0]
    phase = spur.output_phase(loop, charge, np.zeros(count))
    expected = 1e-15 * F_REF * abs(transfer) * np.cos(2 * np.pi * bin_index * n / count + np.angle(transfer))
    print(f"{frequency / 1e6:.3f} MHz: peak {np.max(phase):.4e} rad, expected {np.max(expected):.4e}")
    assert phase == pytest.approx(expected, abs=1e-3 * np.max(np.abs(expected)))


def test_output_phase_of_a_dipole_tone():
    # A dipole tone d gives -j 2 pi f d x rate through the same transfer
    count = 4096
    bin_index = 300
    frequency = bin_index * F_REF / count
    n = np.arange(count)
    dipole = 1e-24 * np.cos(2 * np.pi * bin_index * n / count)
    loop = linear.Loop(FILTER, 110e-6, 110e6, 10.0)
    transfer = -2j * np.pi * frequency * linear.pump_transfer(loop, np.array([frequency]))[0]
    phase = spur.output_phase(loop, np.zeros(count), dipole)
    expected = 1e-24 * F_REF * abs(transfer) * np.cos(2 * np.pi * bin_index * n / count + np.angle(transfer))
    assert phase == pytest.approx(expected, abs=1e-3 * np.max(np.abs(expected)))


@pytest.mark.parametrize("residual, dipole", [
    (np.zeros(32), np.zeros(32)),
    (np.zeros(100), np.zeros(99)),
    (np.full(100, np.nan), np.zeros(100)),
])
def test_output_phase_refuses_bad_sequences(residual, dipole):
    loop = linear.Loop(FILTER, 110e-6, 110e6, 10.0)
    with pytest.raises(MeasureError):
        spur.output_phase(loop, residual, dipole)


@pytest.mark.parametrize("offset", [400e3, 1.7e6])
def test_measure_spur_of_a_phase_tone(offset):
    # A divider phase tone of a periods through a straight pump gives slope x a x Tvco of charge
    word = 10.02
    count = 16384 + spur.SETTLE
    amplitude = 0.01
    n = np.arange(count)
    phase = amplitude * np.sin(2 * np.pi * offset * n / F_REF)
    loop = linear.Loop(FILTER, 110e-6, 110e6, word)
    enables = np.full(count, 0x0000FFFF, dtype=np.uint64)
    charges = spur.LineCharges(110e-6, 110e-6, 0.0, np.full(32, 7.5e-6), 16 * 7.5e-6, sequence(phase, enables).unit_matrix())
    result = spur.measure_spur(loop, sequence(phase, enables, word), charges)
    beta = 110e-6 * amplitude / (word * F_REF) * F_REF * abs(linear.pump_transfer(loop, np.array([offset]))[0])
    expected = 20 * np.log10(beta / 2)
    print(f"tone at {offset / 1e6:.2f} MHz: {result.spur.level_dbc:.3f} dBc at "
          f"{result.spur.offset_hz / 1e6:.4f} MHz, expected {expected:.3f}, floor {result.floor_dbc:.1f}")
    assert result.spur.level_dbc == pytest.approx(expected, abs=0.2)
    assert result.spur.offset_hz == pytest.approx(offset, abs=5e3)
    assert result.floor_dbc < expected - 60


@pytest.mark.parametrize("levels", [(-45.0, -50.0), (-50.0, -45.0)])
def test_worst_word_in_both_orders(levels):
    def result(level):
        return spur.Result(spectrum.Spur(1e6, level), level - 20, np.zeros(1), np.zeros(1), np.zeros(1))

    results = {(10.01, True): result(levels[0]), (13.03125, True): result(levels[1]),
               (10.01, False): result(-30.0), (13.03125, False): result(-31.0)}
    word, picked = spur.worst_word(results, True)
    assert word == (10.01, 13.03125)[int(np.argmax(levels))]
    assert picked.spur.level_dbc == max(levels)
    assert spur.worst_word(results, False)[0] == 10.01
    with pytest.raises(MeasureError):
        spur.worst_word({}, True)


def test_record_too_short_fails():
    with pytest.raises(MeasureError):
        spur.check_record(2048, 10.02)
    with pytest.raises(MeasureError):
        spur.check_record(16384, 10 + 2 ** -14)
    spur.check_record(16384, 10 + 2 ** -10)


# Behavioural model's values

MODEL_TEXT = """* blocks
.subckt pfd vdd vss ref div clear up upb dn dnb
+ vlevel=1.8 treset=250p
.ends pfd
.subckt filter vdd vss out vctrl iso isob preset vmid
+ vlevel=1.8 c1=77.5p r1=6.5k c2=7.7p r3=4.8k c3=0.83p gon=10m big=1meg
.ends filter
"""


def test_subckt_defaults_read_suffixes(tmp_path):
    path = tmp_path / "blocks.sp"
    path.write_text(MODEL_TEXT)
    filter_values = spur.subckt_defaults(path, "filter")
    assert filter_values["r1"] == pytest.approx(6.5e3)
    assert filter_values["c3"] == pytest.approx(0.83e-12)
    assert filter_values["gon"] == pytest.approx(10e-3)
    assert filter_values["big"] == pytest.approx(1e6)
    assert spur.subckt_defaults(path, "pfd")["treset"] == pytest.approx(250e-12)
    with pytest.raises(MeasureError):
        spur.subckt_defaults(path, "pump")
    with pytest.raises(MeasureError):
        spur.parse_number("6.5x")


def test_model_values_round_trip():
    # The straight lines and loop rebuilt from the values are the fit's own
    fit = straight_fit(code=12, up=140e-6, down=145e-6, unit=37.5e-15)
    mismatch = spur.Mismatch(np.linspace(0.99, 1.01, 32), 1.002)
    values = spur.model_values(fit, mismatch, FILTER, 187, 651e6, 140e6, 0.82, 100.0)
    assert values["up_scale"] == pytest.approx(140e-6 / 130e-6)
    assert values["iunit"] == pytest.approx(7.5e-6)
    assert values["r1"] == pytest.approx(6.4e3)
    enables = np.zeros((4, 32))
    enables[:, :17] = 1
    charges = spur.line_charges(values, 12, 0.0, enables)
    pump, dac = charges(np.array([1e-9, -1e-9, 0, 0]), np.zeros(4))
    assert pump[:2] == pytest.approx([140e-15, -145e-15])
    assert dac[0] == pytest.approx(5e-9 * 7.5e-6 * (16 * 1.002 - np.sum(np.linspace(0.99, 1.01, 32)[:17])))
    loop = spur.line_loop(values, 12, 13.02, 100.0)
    assert loop.filter.r1 == pytest.approx(6.5e3)
    assert loop.icp == pytest.approx(142.5e-6)


# Logic sequences

def test_split_word():
    assert sequences.split_word(10.25) == (10, 262144)
    assert sequences.split_word(13 + 2 ** -10) == (13, 1024)
    assert sequences.split_word(10.9999999999) == (11, 0)
    with pytest.raises(MeasureError):
        sequences.split_word(3.5)


GOOD_RUN = "cycle ratio phase units enables\n65 10 -188772 16 0000ffff\n66 11 838832 20 ffff000f\ndone\n"


def test_parse_reads_rows():
    ratio, phase, units, enables = sequences.parse(GOOD_RUN, 2)
    assert list(ratio) == [10, 11]
    assert phase[1] == pytest.approx(838832 / 2 ** 20)
    assert list(units) == [16, 20]
    assert int(enables[1]) == 0xFFFF000F


@pytest.mark.parametrize("text", [
    "",
    GOOD_RUN.replace("done\n", ""),
    GOOD_RUN.replace("cycle ratio phase units enables\n", ""),
    GOOD_RUN.replace("66 11", "67 11"),
    GOOD_RUN.replace(" 20 ffff000f", " 19 ffff000f"),
    GOOD_RUN.replace("0000ffff", "0000fff"),
    GOOD_RUN.replace("838832", "83x832"),
    GOOD_RUN.replace("66 11 838832 20 ffff000f\n", ""),
])
def test_parse_refuses_bad_runs(text):
    with pytest.raises(MeasureError):
        sequences.parse(text, 2)


@pytest.fixture(scope="module")
def logic(tmp_path_factory):
    return sequences.compile_logic(tmp_path_factory.mktemp("logic"))


def test_logic_cancellation_off_holds_code_zero(logic):
    on = sequences.run(logic, 10.25, 187, 256, cancel=True)
    off = sequences.run(logic, 10.25, 187, 256, cancel=False)
    print(f"units on {on.units.min():.0f} to {on.units.max():.0f}, off {off.units.min():.0f} to {off.units.max():.0f}")
    assert np.all(off.units == 16)
    assert on.units.min() < 16 < on.units.max()
    assert np.mean(on.ratio) == pytest.approx(10.25, abs=8 / 256)
    assert np.array_equal(on.ratio, off.ratio)
    # The rotation still moves with cancellation off, so each half of the array takes its turn
    matrix = off.unit_matrix()
    assert np.all(matrix.sum(axis=1) == 16)
    assert matrix[:, 0].min() == 0 and matrix[:, 0].max() == 1
