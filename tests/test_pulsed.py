# Pulsed plan and fit tests

from concurrent.futures import Future

import numpy as np
import pytest

from fnpll import linear, pulsed
from fnpll.measure import MeasureError

UP, DOWN = 108e-6, 111e-6
UNIT = 37.5e-15
STANDING = -1.3e-15
MEMORY = 0.08e-15


def quiet(message):
    pass


def full_segments():
    return (pulsed.Segment(9, (0, 5, -5, 20, -20, 100, -100, 300, -300, 1000, -1000),
                           (4, -4, 8, -8, 12, -12, 16, -16)),
            pulsed.Segment(15, (0, 5, -5, 20, -20, 300, -300, 1000, -1000)))


# Plans

def test_full_plan_keeps_the_bench_layout():
    steps = pulsed.plan(full_segments(), gated=True)
    kinds = [entry["kind"] for entry in steps]
    print(f"full plan: {len(steps)} cycles")
    assert len(steps) == 35
    assert kinds[:3] == ["settle"] * 3 and kinds[3:14] == ["pump"] * 11
    assert kinds[14:22] == ["dac"] * 8 and kinds[22] == "memory"
    assert kinds[23] == "settle" and steps[23]["code"] == 15
    assert kinds[24:33] == ["pump"] * 9 and kinds[33:] == ["gated"] * 2
    assert [entry["dac"] for entry in steps[33:]] == [16, -16]


def test_short_plan_runs_the_dac_with_the_first_code():
    one = pulsed.short_plan([9])
    two = pulsed.short_plan([9, 15])
    print(f"short plans: {len(one)} cycles for one code, {len(two)} for two")
    assert [entry["kind"] for entry in one] == ["settle"] * 3 + ["pump"] * 13 + ["dac"] * 4 + ["memory"]
    assert one[3]["error"] == 0
    assert sorted(entry["error"] for entry in one if entry["kind"] == "pump") == sorted(
        [0] + [sign * size for size in (10, 20, 50, 100, 300, 1000) for sign in (1, -1)])
    assert len(two) == 35 and two[21]["kind"] == "settle" and two[21]["code"] == 15
    assert sum(entry["kind"] == "dac" for entry in two) == 4
    assert [entry["dac"] for entry in one if entry["kind"] == "dac"][-1] == -16


@pytest.mark.parametrize("segments", [
    (),
    (pulsed.Segment(9, (0, 20, -20)), pulsed.Segment(9, (0, 20, -20))),
    (pulsed.Segment(9, (20, 0, -20)),),
    (pulsed.Segment(9, (0, 20, -20), (8, 0)),),
    (pulsed.Segment(16, (0, 20, -20)),),
])
def test_bad_plans_fail(segments):
    with pytest.raises(pulsed.PulsedError):
        pulsed.plan(segments)


def test_steps_file_places_the_divider_edges():
    steps = pulsed.plan((pulsed.Segment(9, (0, 20, -300)),))
    text = pulsed.steps_file([steps])
    print(text.splitlines()[1][:80])
    # The fifth cycle is planned 20 ps late, the sixth 300 ps early
    assert "{8.65200e-08+div_shift} 0" in text
    assert "{1.06200e-07+div_shift} 0" in text
    assert text.count("Ven") == 32 and ".csparam tstop" in text


def test_steps_file_chooses_the_pump_code_by_transient():
    text = pulsed.steps_file([pulsed.short_plan([9]), pulsed.short_plan([14])])
    sources = {line.split()[0]: line for line in text.splitlines() if line.startswith("Vcode")}
    print("\n".join(sources.values()))
    # 9 is 1001 and 14 is 1110
    assert sources["Vcode0"] == "Vcode0 code_src0 0 pwl(0 {vdd*(1*(run==0)+0*(run==1))})"
    assert sources["Vcode1"] == "Vcode1 code_src1 0 pwl(0 {vdd*(0*(run==0)+1*(run==1))})"
    assert sources["Vcode3"] == "Vcode3 code_src3 0 pwl(0 {vdd*1})"
    single = pulsed.steps_file([pulsed.short_plan([9])])
    assert "run==" not in single
    with pytest.raises(pulsed.PulsedError):
        pulsed.steps_file([pulsed.short_plan([9]), pulsed.short_plan([9, 15])])
    with pytest.raises(pulsed.PulsedError):
        pulsed.steps_file([pulsed.short_plan([9]), pulsed.plan((pulsed.Segment(9, (0, 5, -5, 300, -300, 1000, -1000),
                                                                                 pulsed.SHORT_DAC),))])
    with pytest.raises(pulsed.PulsedError):
        pulsed.steps_file([])


def test_finished_wants_every_level():
    scan = pulsed.finished(["0.9000"])
    assert scan("tran done\nout at 0.9000 V done\n") == 0
    with pytest.raises(MeasureError):
        scan("tran done\n")


# Fits

def charges_of(steps, up=UP, down=DOWN, unit=UNIT, standing=STANDING, memory=MEMORY):
    # Known charges: the pump's two slopes, a standing charge, the DAC's line and its memory of the code before
    errors = np.array([entry["error"] for entry in steps], dtype=float) * 1e-12
    dacs = np.array([entry["dac"] for entry in steps], dtype=float)
    previous = np.concatenate([[0.0], dacs[:-1]])
    pump = np.where(errors >= 0, up * errors, down * errors)
    return errors, standing + pump - unit * dacs + memory * previous


@pytest.mark.parametrize("up, down", [(UP, DOWN), (DOWN, UP)])
def test_fit_recovers_known_charges(up, down):
    steps = pulsed.short_plan([9, 15])
    errors, charges = charges_of(steps, up, down)
    result = pulsed.fit(steps, errors, charges, "known", print)
    fits = pulsed.code_fits(result, {9: 0.9, 15: 0.9})
    for code, fit in fits.items():
        print(f"code {code}: up {fit.up * 1e6:.2f} uA, down {fit.down * 1e6:.2f} uA, unit {fit.unit * 1e15:.3f} fC, "
              f"standing {fit.standing * 1e15:.3f} fC, memory {fit.memory * 1e15:.4f} fC")
        assert fit.up == pytest.approx(up, rel=1e-6)
        assert fit.down == pytest.approx(down, rel=1e-6)
        assert fit.unit == pytest.approx(UNIT, rel=1e-6)
        assert fit.standing == pytest.approx(STANDING, abs=1e-20)
        assert fit.memory == pytest.approx(MEMORY, rel=1e-6)
        assert fit.ratios() == pytest.approx((up / ((code + 1) * 10e-6), down / ((code + 1) * 10e-6)))
    assert fits[15].level == 0.9
    assert result["wrong"] == 0


def test_fit_of_a_level_without_dac_takes_the_first_line():
    steps = pulsed.short_plan([9, 15])
    result = pulsed.fit(steps, *charges_of(steps), "held", quiet)
    assert list(result["dac"]) == [9]
    assert pulsed.code_fits(result, {9: 0.9, 15: 0.9})[15].unit == pytest.approx(UNIT, rel=1e-6)


def test_fit_counts_a_charge_of_the_wrong_sign():
    steps = pulsed.short_plan([9, 15])
    errors, charges = charges_of(steps)
    late = next(index for index, entry in enumerate(steps) if entry["kind"] == "pump" and entry["error"] == 20)
    charges[late] = STANDING - 0.5e-15
    result = pulsed.fit(steps, errors, charges, "wrong", quiet)
    print(f"wrong signs: {result['wrong']}")
    assert result["wrong"] == 1


def test_fit_refuses_garbled_runs():
    steps = pulsed.short_plan([9, 15])
    errors, charges = charges_of(steps)
    with pytest.raises(MeasureError):
        pulsed.fit(steps, errors[:-1], charges[:-1], "short", quiet)
    broken = charges.copy()
    broken[5] = np.nan
    with pytest.raises(MeasureError):
        pulsed.fit(steps, errors, broken, "nan", quiet)
    without = [entry for entry in steps if entry["kind"] != "memory"]
    errors, charges = charges_of(without)
    with pytest.raises(pulsed.PulsedError):
        pulsed.fit(without, errors, charges, "no memory", quiet)


def test_fit_without_dac_steps_only_when_asked():
    steps = pulsed.plan((pulsed.Segment(9, (0, 300, -300, 1000, -1000)),))
    errors, charges = charges_of(steps)
    with pytest.raises(pulsed.PulsedError):
        pulsed.fit(steps, errors, charges, "no DAC", quiet)
    result = pulsed.fit(steps, errors, charges, "no DAC", quiet, need_dac=False)
    assert result["dac"] == {}
    assert result["pump"][9]["zero"] == pytest.approx(STANDING, abs=1e-20)


def test_zero_charge_comes_from_the_steps_planned_at_zero():
    # A step of 1 fC on the late side: the 10 ps steps land within 10 ps of zero and must not move the zero charge
    errors_ps = (0, 10, -10, 20, -20, 100, -100, 300, -300, 1000, -1000)
    steps = pulsed.plan((pulsed.Segment(9, errors_ps, pulsed.SHORT_DAC),))
    errors, charges = charges_of(steps)
    landed = errors - np.sign(errors) * 0.5e-12
    charges = charges + np.where((np.array([entry["kind"] for entry in steps]) == "pump") & (landed > 0), 1e-15, 0)
    result = pulsed.fit(steps, landed, charges, "step", quiet)
    print(f"zero {result['pump'][9]['zero'] * 1e15:+.4f} fC, standing {STANDING * 1e15:+.4f} fC")
    assert result["pump"][9]["zero"] == pytest.approx(STANDING, abs=1e-20)


def offset_plan():
    return pulsed.plan((pulsed.Segment(9, (0, 300, -300, 1000, -1000)),
                        pulsed.Segment(15, (0, 300, -300, 1000, -1000))))


@pytest.mark.parametrize("zeros", [(+2e-15, -5e-15), (-5e-15, +2e-15)])
def test_lock_offsets_of_each_code(zeros):
    steps = offset_plan()
    errors, charges = charges_of(steps, up=100e-6, down=120e-6, standing=0.0, memory=0.0)
    codes = np.array([entry["code"] for entry in steps])
    charges = charges + np.where(codes == 9, zeros[0], zeros[1])
    offsets = pulsed.lock_offsets(steps, errors, charges)
    print({code: f"{value[0] * 1e12:+.2f} ps" for code, value in offsets.items()})
    # The charge is zero where the divider is early by the charge over the mean slope
    assert offsets[9][0] == pytest.approx(-zeros[0] / 110e-6, rel=1e-6)
    assert offsets[15][0] == pytest.approx(-zeros[1] / 110e-6, rel=1e-6)
    assert offsets[9][1:] == pytest.approx((zeros[0], 100e-6, 120e-6), rel=1e-6)
    assert max(abs(value[0]) for value in offsets.values()) == pytest.approx(5e-15 / 110e-6, rel=1e-6)


def test_lock_offsets_of_a_dead_up_side():
    # Up sources off: the up side is flat and a little reversed, and the figure must still come out
    steps = offset_plan()
    errors, charges = charges_of(steps, up=-0.5e-6, down=110e-6, standing=-32e-15, memory=0.0)
    offsets = pulsed.lock_offsets(steps, errors, charges)
    print(f"dead up side: {offsets[9][0] * 1e12:+.1f} ps")
    assert offsets[9][0] == pytest.approx(32e-15 / (0.5 * (110e-6 - 0.5e-6)), rel=1e-6)
    with pytest.raises(MeasureError):
        pulsed.fit(steps, errors, charges, "dead", quiet, need_dac=False)

    # A pump whose mean slope is reversed has no lock point
    errors, charges = charges_of(steps, up=-120e-6, down=100e-6, memory=0.0)
    with pytest.raises(pulsed.PulsedError):
        pulsed.lock_offsets(steps, errors, charges)


def test_lock_offsets_refuse_garbled_input():
    steps = offset_plan()
    errors, charges = charges_of(steps)
    with pytest.raises(MeasureError):
        pulsed.lock_offsets(steps, errors[:-1], charges[:-1])
    broken = charges.copy()
    broken[4] = np.nan
    with pytest.raises(MeasureError):
        pulsed.lock_offsets(steps, errors, broken)
    settling = [entry for entry in steps if entry["kind"] == "settle"]
    with pytest.raises(pulsed.PulsedError):
        pulsed.lock_offsets(settling, errors[:len(settling)], charges[:len(settling)])


def test_code_fits_give_the_loop_its_pump_current():
    steps = pulsed.short_plan([9, 15])
    errors, charges = charges_of(steps)
    codes = np.array([entry["code"] for entry in steps])
    charges = np.where(codes == 15, 1.6 * charges, charges)
    fits = pulsed.code_fits(pulsed.fit(steps, errors, charges, "loop", quiet), {9: 0.9, 15: 0.9})
    assert fits[9].current == fits[9].slope == pytest.approx(0.5 * (UP + DOWN), rel=1e-6)
    assert fits[15].current == pytest.approx(0.8 * (UP + DOWN), rel=1e-6)
    # Code 12 lies halfway along the line through code + 1
    assert linear.pump_current_for_code(fits, 12) == pytest.approx(0.65 * (UP + DOWN), rel=1e-6)


def test_gain_and_charges_of_a_fit():
    steps = pulsed.short_plan([9, 15])
    fit = pulsed.code_fits(pulsed.fit(steps, *charges_of(steps), "known", quiet), {9: 0.9, 15: 0.9})[9]
    expected = 0.5 * (UP + DOWN) * 20e-9 / (8 * 10 * UNIT)
    print(f"g = {fit.gain():.4f}, {expected:.4f} expected")
    assert fit.gain() == pytest.approx(expected, rel=1e-6)
    assert fit.gain(0.75) == pytest.approx(expected / 0.75, rel=1e-6)

    # A late and an early cycle, each with the code that the cycle before left
    timing = np.array([400e-12, -250e-12] * 8)
    codes = np.array([3.0, -2.0] * 8)
    pump, dac = fit.charges(timing, codes)
    assert pump[0] == pytest.approx(STANDING + UP * 400e-12, rel=1e-6)
    assert pump[1] == pytest.approx(STANDING + DOWN * -250e-12, rel=1e-6)
    assert dac[1] == pytest.approx(2 * UNIT + 3 * MEMORY, rel=1e-6)


def test_residual_of_straight_curves_is_nothing():
    steps = pulsed.short_plan([9, 15])
    result = pulsed.fit(steps, *charges_of(steps, UP, UP, memory=0.0), "straight", quiet)
    split = pulsed.fit(steps, *charges_of(steps, 1.05 * UP, 0.95 * UP, memory=0.0), "split", quiet)
    timing = pulsed.mash_timing(10.02, 4000)
    straight, folded = pulsed.residual(result, 9, timing), pulsed.residual(split, 9, timing)
    print(f"residual {straight * 1e15:.4f} fC straight, {folded * 1e15:.3f} fC split")
    assert straight < 1e-19
    assert folded > 1e-15


# Records

def record(path, steps, charges, vdd=1.8, step=10e-12):
    # A wrdata record: ref_pfd and div pulses placed by each step's error, and each cycle's charge in a 1 ns pulse
    # with 100 ps ramps
    count = len(steps)
    time = np.arange(0, 8e-9 + count * 20e-9 + 16e-9, step)
    ref = np.zeros_like(time)
    div = np.zeros_like(time)
    current = np.zeros_like(time)
    for cycle, (entry, charge) in enumerate(zip(steps, charges)):
        edge = 8e-9 + cycle * 20e-9
        late = edge + entry["error"] * 1e-12
        ref += vdd * np.clip((time - edge) / 100e-12, 0, 1) * (time < edge + 5e-9)
        div += vdd * np.clip((time - late) / 100e-12, 0, 1) * (time < late + 5e-9)
        current += charge / 1e-9 * (np.clip((time - edge - 1e-9) / 100e-12, 0, 1)
                                    - np.clip((time - edge - 2e-9) / 100e-12, 0, 1))
    rows = [f"{t:.6e} {r:.6e} {d:.6e} {i:.6e}" for t, r, d, i in zip(time, ref, div, current)]
    path.write_text(" time v(ref_pfd) v(div) i(vhold)\n" + "\n".join(rows) + "\n")


def test_measure_run_reads_each_cycle(tmp_path):
    steps = pulsed.short_plan([9])
    _, charges = charges_of(steps)
    record(tmp_path / "run.txt", steps, charges)
    errors, found = pulsed.measure_run(tmp_path / "run.txt", 1.8, steps, "record", quiet)
    planned = np.array([entry["error"] for entry in steps]) * 1e-12
    print(f"largest error {np.max(np.abs(errors - planned)) * 1e12:.3f} ps, charge "
          f"{np.max(np.abs(found - charges)) * 1e15:.4f} fC")
    assert errors == pytest.approx(planned, abs=0.2e-12)
    assert found == pytest.approx(charges, abs=0.01e-15)


def test_measure_run_refuses_a_misplaced_or_garbled_record(tmp_path):
    steps = pulsed.short_plan([9])
    _, charges = charges_of(steps)
    shifted = [dict(entry, error=entry["error"] + 15) for entry in steps]
    record(tmp_path / "shifted.txt", shifted, charges)
    with pytest.raises(pulsed.PulsedError):
        pulsed.measure_run(tmp_path / "shifted.txt", 1.8, steps, "shifted", quiet)
    record(tmp_path / "cut.txt", steps[:10], charges[:10])
    with pytest.raises(MeasureError):
        pulsed.measure_run(tmp_path / "cut.txt", 1.8, steps, "cut", quiet)
    (tmp_path / "garbled.txt").write_text(" time v(ref_pfd) v(div) i(vhold)\n0 0 0 0\n1e-9 x 0 0\n")
    with pytest.raises(MeasureError):
        pulsed.measure_run(tmp_path / "garbled.txt", 1.8, steps, "garbled", quiet)
    with pytest.raises(MeasureError):
        pulsed.measure_run(tmp_path / "absent.txt", 1.8, steps, "absent", quiet)


class FakeRunner:
    # Stands in for the bench runner: keeps each deck's text and writes a record for every level of its loop
    def __init__(self, folder, plans, up, down, folders=True):
        self.env = {"dir": folder, "vdd": 1.8}
        self.folders = folders
        self.plans, self.up, self.down = plans, up, down
        self.texts = {}
        self.scans = {}
        self.submitted = []

    def fill(self, path, values=None, replace=None):
        return f"* deck\n.include {pulsed.STEPS_FILE}\n{replace['foreach level']}\n"

    def run(self, name, text, scan=None):
        folder = self.env["dir"] / name if self.folders else self.env["dir"]
        self.texts[name] = text
        self.scans[name] = scan
        assert (folder / f"{name}_steps.sp").is_file()
        for level in text.splitlines()[2].split()[2:]:
            steps = self.plans[level]
            _, charges = charges_of(steps, self.up[level], self.down[level])
            record(folder / f"pumpdac_{level}.txt", steps, charges)
        return folder

    def submit(self, name, text, scan=None):
        self.submitted.append(name)
        future = Future()
        future.set_result(self.run(name, text, scan))
        return future


def two_levels(tmp_path, folders=True):
    plans = {"0.9744": pulsed.short_plan([9]), "0.8187": pulsed.short_plan([14])}
    return FakeRunner(tmp_path, plans, up={"0.9744": 108e-6, "0.8187": 165e-6},
                      down={"0.9744": 111e-6, "0.8187": 160e-6}, folders=folders)


def test_run_short_fits_each_transient(tmp_path):
    runner = two_levels(tmp_path)
    fits, results = pulsed.run_short(runner, "pulsed", [(0.9744, [9]), (0.8187, [14])], print)
    steps = (tmp_path / "pulsed" / "pulsed_steps.sp").read_text()
    assert runner.submitted == []
    assert "foreach level 0.9744 0.8187" in runner.texts["pulsed"]
    assert ".include pulsed_steps.sp" in runner.texts["pulsed"]
    assert "(run==1)" in steps
    assert fits[9].level == 0.9744 and fits[14].level == 0.8187
    assert fits[9].up == pytest.approx(108e-6, rel=1e-3) and fits[14].down == pytest.approx(160e-6, rel=1e-3)
    assert fits[14].unit == pytest.approx(UNIT, rel=1e-3)
    assert set(results) == {0.9744, 0.8187}
    with pytest.raises(MeasureError):
        runner.scans["pulsed"]("out at 0.9744 V done\n")
    with pytest.raises(pulsed.PulsedError):
        pulsed.run_short(runner, "again", [(0.9, [9]), (0.9, [14])], quiet)


@pytest.mark.parametrize("folders", [True, False])
def test_run_short_apart_gives_each_level_its_own_process(tmp_path, folders):
    runner = two_levels(tmp_path, folders)
    fits, _ = pulsed.run_short(runner, "pulsed", [(0.9744, [9]), (0.8187, [14])], print, separate=True)
    print(f"submitted {runner.submitted}")
    assert runner.submitted == ["pulsed_0.9744", "pulsed_0.8187"]
    for name, level in (("pulsed_0.9744", "0.9744"), ("pulsed_0.8187", "0.8187")):
        folder = tmp_path / name if folders else tmp_path
        assert f"foreach level {level}\n" in runner.texts[name]
        assert f".include {name}_steps.sp" in runner.texts[name]
        assert "run==" not in (folder / f"{name}_steps.sp").read_text()
    assert fits[9].up == pytest.approx(108e-6, rel=1e-3) and fits[14].up == pytest.approx(165e-6, rel=1e-3)
    assert fits[9].down == pytest.approx(111e-6, rel=1e-3) and fits[14].down == pytest.approx(160e-6, rel=1e-3)


def test_run_transients_refuses_a_deck_without_its_steps(tmp_path):
    runner = two_levels(tmp_path)
    runner.fill = lambda path, values=None, replace=None: "* deck\n"
    with pytest.raises(pulsed.PulsedError):
        pulsed.run_transients(runner, "pulsed", [("0.9744", pulsed.short_plan([9]))], quiet)
    with pytest.raises(pulsed.PulsedError):
        pulsed.run_transients(two_levels(tmp_path), "pulsed", [], quiet)


def test_run_transients_fails_on_a_missing_record(tmp_path):
    runner = two_levels(tmp_path)
    runner.plans["0.9744"] = pulsed.short_plan([9])[:8]
    with pytest.raises(MeasureError):
        pulsed.run_transients(runner, "pulsed", [("0.9744", pulsed.short_plan([9]))], quiet)
