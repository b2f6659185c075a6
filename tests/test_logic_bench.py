# Logic bench readers and measurements

import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import logic  # noqa: E402
from fnpll import pulsed  # noqa: E402

GOOD = """logic bench: twin on the vco bench's tt table
case rotation
  units over 10 windows
case rotation: 12 checks, 0 failures
case trim at 10.001
FAIL trim at 10.001: lock lost 1 times
figure trim_3750ps_10001 = 234
case trim at 10.001: 7 checks, 1 failures
logic bench: 19 checks, 1 failures
logic bench done
"""


def test_cases_read():
    checks, failures, cases, figures = logic.parse_cases(GOOD)
    assert (checks, failures) == (19, 1)
    assert cases == [("rotation", 12, 0), ("trim at 10.001", 7, 1)]
    assert figures == {"trim_3750ps_10001": 234.0}


@pytest.mark.parametrize("broken", [
    "",
    GOOD.replace("logic bench done\n", ""),
    GOOD.replace("logic bench: 19 checks, 1 failures\n", ""),
    GOOD.replace("19 checks", "20 checks"),
    GOOD.replace("19 checks, 1 failures", "19 checks, 0 failures"),
    GOOD.replace("case rotation: 12 checks, 0 failures\n", ""),
    GOOD.replace("FAIL trim at 10.001: lock lost 1 times\n", ""),
    GOOD.replace("FAIL trim at 10.001", "FAIL rotation"),
    GOOD.replace("case rotation: 12 checks", "case rotation: 0 checks").replace("19 checks", "7 checks"),
    GOOD.replace("case trim at 10.001\n", "case rotation\n", 1),
    GOOD + "logic bench: 19 checks, 1 failures\n",
])
def test_broken_log_fails(broken):
    with pytest.raises(logic.BenchError):
        logic.parse_cases(broken)


def test_garbled_figure_fails():
    # A figure line that cannot be read must not be dropped
    with pytest.raises(logic.BenchError):
        logic.parse_cases(GOOD.replace("= 234", "= x234"))
    with pytest.raises(logic.BenchError):
        logic.parse_cases(GOOD.replace("figure trim_3750ps_10001 = 234", "figure coldstart_lock_10980 312"))


COLD = {f"coldstart_{step}_{word}": 100.0 + index for index, (word, step) in
        enumerate((w, s) for w in logic.COLD_START_WORDS for s in logic.COLD_START_STEPS)}
STEPS = {"step_move_cycles": 120.0, "step_search_cycles": 500.0}


def test_group_figures_taken():
    figures = {**COLD, **STEPS, "trim_3750ps_10001": 245.0}
    found = logic.group_figures(["rotation", "coldstart", "steps"], figures)
    assert found == {**COLD, **STEPS}
    assert found["coldstart_lock_10980"] == 101.0
    assert found["coldstart_search_13999"] == 104.0


def test_group_figures_need_only_the_groups_that_ran():
    assert logic.group_figures(["rotation", "trim"], {}) == {}


@pytest.mark.parametrize("missing", ["coldstart_lock_13999", "coldstart_ready_10980", "step_search_cycles"])
def test_group_figure_missing_fails(missing):
    figures = {**COLD, **STEPS}
    del figures[missing]
    with pytest.raises(logic.BenchError):
        logic.group_figures(["coldstart", "steps"], figures)


def test_divider_delay_known():
    # Divider edges 34 ps after every sixteenth oscillator edge
    osc = np.arange(400) * 1.25e-9 + 0.3e-9
    div = osc[2::16] + 34e-12
    assert logic.divider_delay(osc, div, 1e-6) == pytest.approx(34e-12, abs=1e-15)


def test_divider_delay_takes_the_edge_before():
    # An oscillator edge just after the divider edge must not be taken
    osc = np.arange(400) * 1.25e-9
    div = osc[5::16] + 1.2e-9
    assert logic.divider_delay(osc, div, 1e-6) == pytest.approx(1.2e-9, abs=1e-15)


def test_divider_delay_needs_edges():
    osc = np.arange(10) * 1.25e-9
    with pytest.raises(logic.BenchError):
        logic.divider_delay(osc, osc[[3, 5]] + 30e-12, 1e-6)
    with pytest.raises(logic.BenchError):
        logic.divider_delay(osc, np.array([0.5e-9, 3.0e-9, 6.5e-9, 9.0e-9]), 1e-6)


def pairs(errors, start=154.7e-9):
    reference = start + 20e-9 * np.arange(len(errors))
    return np.column_stack([reference, reference + np.asarray(errors)])


@pytest.mark.parametrize("where", [0, 2])
def test_phase_difference_known(where):
    # 50 ps off a 500 ps peak is 10 %, wherever the worst cycle lies
    model = [-500e-12, 200e-12, -100e-12]
    twin = list(model)
    twin[where] += 50e-12
    assert logic.phase_difference_pct(pairs(model), pairs(twin)) == pytest.approx(10.0, rel=1e-9)


def test_phase_difference_uses_the_model_peak():
    # The twin's larger peak must not dilute the difference
    model = [-250e-12, 100e-12]
    twin = [-500e-12, 100e-12]
    assert logic.phase_difference_pct(pairs(model), pairs(twin)) == pytest.approx(100.0, rel=1e-9)


def test_phase_difference_needs_the_same_edges():
    with pytest.raises(logic.BenchError):
        logic.phase_difference_pct(pairs([1e-10, 2e-10]), pairs([1e-10, 2e-10], start=174.7e-9))
    with pytest.raises(logic.BenchError):
        logic.phase_difference_pct(pairs([0.0, 0.0]), pairs([1e-10, 0.0]))


def test_comparisons_pair_nearest_edges():
    reference = 14.7e-9 + 20e-9 * np.arange(5)
    divider = reference + np.array([-0.5e-9, 0.2e-9, 1.5e-9, -2.0e-9, 0.1e-9])
    found = logic.comparisons(reference, np.concatenate([divider, divider + 9e-9]), 30e-9)
    assert len(found) == 4
    assert np.allclose(found[:, 1] - found[:, 0], [0.2e-9, 1.5e-9, -2.0e-9, 0.1e-9])


def test_twin_lines_read_and_fail():
    text = "cycle 14.700000 11.5 0.9\ncompare 1 154.7 154.2 0.9\ncycle 34.700000 27.49 0.9\n"
    assert logic.twin_lines(text, "cycle", 3).shape == (2, 3)
    with pytest.raises(logic.BenchError):
        logic.twin_lines(text.replace("11.5", "x"), "cycle", 3)
    with pytest.raises(logic.BenchError):
        logic.twin_lines("cycle 14.7 11.5\n", "cycle", 3)


@pytest.mark.parametrize("ppm", [0.0, 100.0, -250.0])
def test_twin_frequency_error_known(ppm):
    f_target = 15.99 * 50e6
    times = 14.7 + 20.0 * np.arange(10)
    phases = -0.25 + f_target * (1 + ppm * 1e-6) * times * 1e-9
    middle, error = logic.twin_frequency_error(np.column_stack([times, phases, np.zeros(10)]), f_target)
    assert np.allclose(error, ppm, atol=1e-6)
    assert middle[0] == pytest.approx(24.7e-9)


def test_twin_frequency_error_out_of_order():
    cycles = np.array([[34.7, 27.5, 0.9], [14.7, 11.5, 0.9]])
    with pytest.raises(logic.BenchError):
        logic.twin_frequency_error(cycles, 8e8)


def test_model_deck_sets_the_step(monkeypatch, tmp_path):
    deck = logic.model_deck()
    assert ".param cancel=1 tstep=10u tstop=1.4e-06" in deck
    assert "tcompare=1.5e-07" in deck and "tlate=5e-10" in deck
    assert f".include {ROOT / 'model' / 'behavioural.sp'}" in deck
    assert deck.count(".control") == 1 and "set num_threads=1" in deck

    # A deck without one of the parameters must fail
    (tmp_path / "model").mkdir()
    text = (ROOT / "model" / "loop_model.sp").read_text().replace(".param tcompare=150n", "")
    (tmp_path / "model" / "loop_model.sp").write_text(text)
    monkeypatch.setattr(logic, "ROOT", tmp_path)
    with pytest.raises(logic.BenchError):
        logic.model_deck()


def test_refused_values_case_runs(tmp_path):
    # Run one short case of the testbench in Icarus and read its log
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} not found"
    build = tmp_path / "cases.vvp"
    sources = [str(ROOT / "tb" / "logic_tb.sv"), str(ROOT / "model" / "loop_twin.sv")]
    sources += sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    compiled = subprocess.run(["iverilog", "-g2012", "-I", str(ROOT / "tb"), "-s", "logic_tb", "-o", str(build)]
                              + sources, capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr
    print("running the refused-values case", flush=True)
    run = subprocess.run(["vvp", "-n", str(build), "+only=refused"], capture_output=True, text=True)
    print(run.stdout, flush=True)
    assert run.returncode == 0
    checks, failures, cases, _ = logic.parse_cases(run.stdout)
    assert [name for name, _, _ in cases] == ["refused register values"]
    assert checks >= 40 and failures == 0


# Twin from the pulsed fit

def code_fit(code, up, down, unit=37.5e-15, standing=-1.3e-15):
    # A fit with only the figures that the twin takes
    empty = np.zeros(3)
    return pulsed.CodeFit(code, 0.9, up * (code + 1) * 10e-6, down * (code + 1) * 10e-6, standing, unit, standing,
                          0.0, empty, empty, empty, empty)


def test_code_ratio_is_linear_between_the_fitted_codes_and_held_beyond():
    assert logic.code_ratio(1.0, 1.6, 12) == pytest.approx(1.3)
    assert logic.code_ratio(1.6, 1.0, 12) == pytest.approx(1.3)
    assert logic.code_ratio(1.0, 1.6, 5) == pytest.approx(1.0)
    assert logic.code_ratio(1.0, 1.6, 15) == pytest.approx(1.6)


def test_twin_values_from_known_fits():
    values = logic.twin_values({9: code_fit(9, 1.08, 1.10), 15: code_fit(15, 1.06, 1.10)})
    print(values)
    assert values["up_ratio_9"] == pytest.approx(1.08) and values["dn_ratio_15"] == pytest.approx(1.10)
    assert values["i_unit"] == pytest.approx(37.5e-15 / 5e-9 * 1e3)
    # The reset overlap gives 100 uA x (1.08 - 1.10) x 250 ps = -0.5 fC of the -1.3 fC at code 0
    assert values["source_scale"] == pytest.approx(1 + (-1.3e-15 + 0.5e-15) / (16 * 37.5e-15))
    with pytest.raises(logic.BenchError):
        logic.twin_values({9: code_fit(9, 1.08, 1.10)})
    with pytest.raises(logic.BenchError):
        logic.twin_values({9: code_fit(9, 1.08, 1.10, unit=-37.5e-15), 15: code_fit(15, 1.06, 1.10)})


def test_fitted_gain_of_the_design_twin():
    # Design values: 7.25 uA a unit and the pump at (code + 1) x 10 uA, as the earlier trim cases wanted
    design = {"up_ratio_9": 1.0, "up_ratio_15": 1.0, "dn_ratio_9": 1.0, "dn_ratio_15": 1.0, "i_unit": 0.00725,
              "source_scale": 1.0}
    print(f"design gains {logic.fitted_gain(design, 5.0, 12.3):.2f} and {logic.fitted_gain(design, 3.75, 10.001):.2f}")
    assert logic.fitted_gain(design, 5.0, 12.3) == pytest.approx(176.55, abs=0.01)
    assert logic.fitted_gain(design, 3.75, 10.001) == pytest.approx(235.40, abs=0.01)
    faster = dict(design, up_ratio_15=1.2, dn_ratio_15=1.2)
    assert logic.fitted_gain(faster, 5.0, 16.0) == pytest.approx(1.2 * 176.55, abs=0.01)
    assert logic.fitted_gain(faster, 5.0, 13.0) == pytest.approx(1.1 * 176.55, abs=0.01)


def test_check_gains_wants_the_testbench_to_agree():
    design = {"up_ratio_9": 1.0, "up_ratio_15": 1.0, "dn_ratio_9": 1.0, "dn_ratio_15": 1.0, "i_unit": 0.00725,
              "source_scale": 1.0}
    figures = {f"fitted_{round(1000 * window)}ps_{round(1000 * ratio)}": logic.fitted_gain(design, window, ratio)
               for window, ratio in logic.TRIM_CASES}
    assert logic.check_gains(design, figures)[(5.0, 12.3)] == pytest.approx(176.55, abs=0.01)
    with pytest.raises(logic.BenchError):
        logic.check_gains(design, dict(figures, fitted_5000ps_12300=170.0))
    with pytest.raises(logic.BenchError):
        logic.check_gains(design, {name: value for name, value in figures.items() if "6250" not in name})


def test_model_deck_gives_the_pump_the_twin_values():
    deck = logic.model_deck({"up_scale": 1.07, "dn_scale": 1.1, "iunit": 7.5e-6, "source_scale": 0.998})
    lines = deck.splitlines()
    start = next(index for index, line in enumerate(lines) if line.startswith("Xpump"))
    end = start + 1
    while lines[end].startswith("+ en"):
        end += 1
    print("\n".join(lines[start:end + 2]))
    assert lines[end].endswith("pumpdac")
    assert lines[end + 1] == "+ up_scale=1.07 dn_scale=1.1 iunit=7.5e-06 source_scale=0.998"
    assert "up_scale" not in logic.model_deck()


def test_plusargs_keep_the_values_exact():
    arguments = logic.plusargs({"i_unit": 0.0075123456789, "source_scale": 0.99812})
    assert arguments == ["+i_unit=0.0075123457", "+source_scale=0.99812"]


# Case groups beside and after the pulsed run

CASES_TEXT = """
  task run_cases;
    if (chosen_group("rotation")) case_rotation();
    if (chosen_group("trim")) begin
      case_trim(3.75, 10.001, 1500);
    end
  endtask
"""


def group_log(case, checks, failed, twin, figure=None):
    # A one-case testbench log with its twin line
    lines = [twin, f"case {case}"]
    lines += [f"FAIL {case}: check {k}" for k in range(failed)]
    if figure:
        lines.append(f"figure {figure} = 123")
    lines += [f"case {case}: {checks} checks, {failed} failures", f"logic bench: {checks} checks, {failed} failures",
              "logic bench done"]
    return "\n".join(lines) + "\n"


def test_testbench_groups_read_in_order():
    assert logic.testbench_groups(CASES_TEXT) == ["rotation", "trim"]
    with pytest.raises(logic.BenchError):
        logic.testbench_groups("task run_cases;\nendtask\n")
    with pytest.raises(logic.BenchError):
        logic.testbench_groups(CASES_TEXT + '    if (chosen_group("trim")) case_trim(5.0, 12.3, 1500);\n')


def test_the_bench_splits_the_testbench_groups():
    print("checking the split against tb/logic_cases.sv", flush=True)
    offered = logic.testbench_groups((ROOT / logic.CASES_FILE).read_text())
    logic.check_groups(offered, logic.GROUPS_DESIGN, logic.GROUPS_FITTED)
    assert sorted(logic.GROUPS_DESIGN + logic.GROUPS_FITTED) == sorted(offered)


@pytest.mark.parametrize("design, fitted", [
    (("rotation",), ()),
    ((), ("trim",)),
    (("rotation", "trim"), ("trim",)),
    (("trim",), ("rotation", "trim")),
    (("rotation", "bands"), ("trim",)),
    (("rotation",), ("trim", "bands")),
])
def test_a_group_left_out_twice_or_unknown_fails(design, fitted):
    with pytest.raises(logic.BenchError):
        logic.check_groups(["rotation", "trim"], design, fitted)


def test_runs_add_up():
    runs = [("rotation", group_log("rotation", 12, 0, logic.TWIN_DESIGN), logic.TWIN_DESIGN),
            ("trim", group_log("trim at 10.001", 7, 2, logic.TWIN_FITTED, "trim_3750ps_10001"), logic.TWIN_FITTED)]
    checks, failures, cases, figures = logic.combine_runs(runs)
    assert (checks, failures) == (19, 2)
    assert cases == [("rotation", 12, 0), ("trim at 10.001", 7, 2)]
    assert figures == {"trim_3750ps_10001": 123.0}
    assert logic.combine_runs(runs[::-1])[:2] == (19, 2)


@pytest.mark.parametrize("runs", [
    [],
    [("trim", group_log("trim at 10.001", 7, 0, logic.TWIN_DESIGN), logic.TWIN_FITTED)],
    [("rotation", group_log("rotation", 12, 0, logic.TWIN_FITTED), logic.TWIN_DESIGN)],
    [("rotation", group_log("rotation", 12, 0, logic.TWIN_DESIGN), logic.TWIN_DESIGN),
     ("words", group_log("rotation", 5, 0, logic.TWIN_DESIGN), logic.TWIN_DESIGN)],
    [("trim", group_log("trim a", 7, 0, logic.TWIN_FITTED, "trim_x"), logic.TWIN_FITTED),
     ("fails", group_log("trim b", 7, 0, logic.TWIN_FITTED, "trim_x"), logic.TWIN_FITTED)],
    [("rotation", group_log("rotation", 12, 0, logic.TWIN_DESIGN).replace("logic bench done\n", ""),
      logic.TWIN_DESIGN)],
])
def test_runs_that_do_not_add_up_fail(runs):
    with pytest.raises(logic.BenchError):
        logic.combine_runs(runs)
