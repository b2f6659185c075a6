#!/usr/bin/env python3
# Self-checking logic bench around the loop twin

import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT))

from fnpll import bench, measure, pulsed, pump  # noqa: E402

TWIN = "model/loop_twin.sv"
CASES_TB = "tb/logic_tb.sv"
CASES_FILE = "tb/logic_cases.sv"
STEP_TB = "tb/logic_step_tb.sv"
MODEL_DECK = "model/loop_model.sp"
MODEL_BLOCKS = "model/behavioural.sp"
OSCILLATOR = "model/vco.va"

# Phase step of the model deck, run without its word step
T_REF = 20e-9
N_INT = 15
WORD_START = 1038090
TRIM_GAIN = 177
T_DIV0 = 14.20e-9
T_LATE = 0.5e-9
PFD_DELAY = 2.5e-9
T_COMPARE = 150e-9
T_STOP = 1.4e-6
STEP_LIMIT_PCT = 10.0
LEAST_COMPARISONS = 60
THRESHOLD = 0.9

# Pulsed pump and DAC at tt, both codes with out at vmid
PULSED_CODES = (9, 15)
PULSED_LEVEL = 0.9
PUMP_UNIT = 10e-6
WINDOW = 5e-9
T_RESET = 0.25e-9
TRIM_CASES = ((3.75, 10.001), (3.75, 15.999), (5.0, 12.3), (6.25, 13.7))

# Cold starts and the steps whose cycle counts from the end of the bias wait the testbench prints
COLD_START_WORDS = (10980, 13999)
COLD_START_STEPS = ("search", "lock", "trim", "ready")

# Case groups, by what the twin's pump and DAC must be
# The trim, calibration, cold-start and standby groups judge against the pump's and DAC's charges,
# so they wait for the pulsed fit. The others judge the logic's own behaviour (unit rotation,
# word writes, refused values, band choice, words written during a search, word steps while
# running), run on the twin's design values and go beside the pulsed run.
GROUPS_DESIGN = ("rotation", "words", "refused", "bands", "searchword", "steps")
GROUPS_FITTED = ("trim", "fails", "coldstart", "standby")
TWIN_DESIGN = "logic bench: twin on the vco bench's tt table, filter, pump and DAC design values"
TWIN_FITTED = "logic bench: twin on the vco bench's tt table and the filter's design values, pump and DAC from the pulsed fit"
GROUP_CHOICE = re.compile(r'chosen_group\("(\w+)"\)')

CASE_START = re.compile(r"^case (.+?)$")
CASE_END = re.compile(r"^case (.+): (\d+) checks, (\d+) failures$")
FAILURE = re.compile(r"^FAIL (.+?): (.*)$")
SUMMARY = re.compile(r"^logic bench: (\d+) checks, (\d+) failures$", re.MULTILINE)
FIGURE = re.compile(r"^figure (\w+) = (-?\d+(?:\.\d+)?)$")


class BenchError(RuntimeError):
    pass


def log(message):
    print(f"logic: {message}", flush=True)


def parse_cases(text):
    """Checks, failures, the cases with their own counts, and the testbench's figures, from its log."""
    cases = {}
    order = []
    figures = {}
    failed_lines = []
    running = None
    for line in text.splitlines():
        end = CASE_END.match(line)
        if end:
            name, count, failed = end.group(1), int(end.group(2)), int(end.group(3))
            if name != running:
                raise BenchError(f"case {name!r} ends while {running!r} runs")
            if failed > count:
                raise BenchError(f"case {name!r} has more failures than checks")
            cases[name] = (count, failed)
            running = None
            continue
        start = CASE_START.match(line)
        if start:
            if running is not None:
                raise BenchError(f"case {start.group(1)!r} starts before {running!r} ended")
            if start.group(1) in cases or start.group(1) in order:
                raise BenchError(f"case {start.group(1)!r} runs twice")
            running = start.group(1)
            order.append(running)
            continue
        failure = FAILURE.match(line)
        if failure:
            if failure.group(1) != running:
                raise BenchError(f"a failure of {failure.group(1)!r} outside its case")
            failed_lines.append(line)
            continue
        figure = FIGURE.match(line)
        if figure:
            figures[figure.group(1)] = float(figure.group(2))
        elif line.startswith("figure "):
            raise BenchError(f"garbled figure line {line!r}")

    if running is not None:
        raise BenchError(f"case {running!r} did not finish")
    summaries = SUMMARY.findall(text)
    if len(summaries) != 1:
        raise BenchError(f"expected one summary line, found {len(summaries)}")
    if not re.search(r"^logic bench done$", text, re.MULTILINE):
        raise BenchError("the testbench did not finish")
    checks, failures = (int(value) for value in summaries[0])
    if not cases:
        raise BenchError("no case ran")
    if checks != sum(count for count, _ in cases.values()) or failures != sum(f for _, f in cases.values()):
        raise BenchError("the summary does not add up over the cases")
    if failures != len(failed_lines):
        raise BenchError(f"{failures} failures counted but {len(failed_lines)} reported")
    if any(count == 0 for count, _ in cases.values()):
        raise BenchError("a case made no check")
    return checks, failures, [(name,) + cases[name] for name in order], figures


def testbench_groups(text):
    """Group names that the testbench's run_cases offers to +only=, in order."""
    groups = GROUP_CHOICE.findall(text)
    if not groups:
        raise BenchError(f"{CASES_FILE} offers no case group")
    if len(set(groups)) != len(groups):
        raise BenchError(f"{CASES_FILE} offers a group twice")
    return groups


def check_groups(offered, design, fitted):
    """Fail unless the two lists of groups split the testbench's groups exactly."""
    both = set(design) & set(fitted)
    if both:
        raise BenchError(f"groups {', '.join(sorted(both))} are in both runs")
    left = [name for name in offered if name not in design and name not in fitted]
    unknown = [name for name in list(design) + list(fitted) if name not in offered]
    if left:
        raise BenchError(f"the bench runs no group {', '.join(left)} of {CASES_FILE}")
    if unknown:
        raise BenchError(f"{CASES_FILE} has no group {', '.join(unknown)}")


def combine_runs(runs):
    """Checks, failures, cases and figures over several testbench logs, each checked for its twin line.

    runs lists (group, log text, the twin line that the log must hold).
    """
    checks = failures = 0
    cases = []
    figures = {}
    for group, text, twin in runs:
        if twin not in text.splitlines():
            raise BenchError(f"group {group} did not run on the twin it was given")
        count, failed, group_cases, group_figures = parse_cases(text)
        names = {case[0] for case in cases}
        repeated = [case[0] for case in group_cases if case[0] in names]
        if repeated:
            raise BenchError(f"case {repeated[0]!r} runs twice")
        shared = set(figures) & set(group_figures)
        if shared:
            raise BenchError(f"figure {sorted(shared)[0]} is printed by two groups")
        checks += count
        failures += failed
        cases += group_cases
        figures.update(group_figures)
    if not runs:
        raise BenchError("no group ran")
    return checks, failures, cases, figures


def divider_delay(osc_edges, div_edges, before):
    """Mean delay from an oscillator edge to the divider edge that it clocks, over divider edges before a time."""
    osc_edges = np.asarray(osc_edges, dtype=float)
    div_edges = np.asarray(div_edges, dtype=float)
    delays = []
    for edge in div_edges[div_edges < before]:
        earlier = osc_edges[osc_edges < edge]
        if len(earlier) == 0:
            continue
        delays.append(edge - earlier[-1])
    if len(delays) < 3:
        raise BenchError(f"{len(delays)} divider edges with an oscillator edge before them, need 3")
    delays = np.array(delays)
    if delays.max() - delays.min() > 0.5 * delays.mean() + 20e-12:
        raise BenchError(f"divider delay spreads from {delays.min() * 1e12:.1f} to {delays.max() * 1e12:.1f} ps")
    return float(delays.mean())


def comparisons(ref_edges, div_edges, after):
    """(reference edge, divider edge) pairs after a time, each reference edge with its nearest divider edge."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    div_edges = np.asarray(div_edges, dtype=float)
    if len(div_edges) == 0:
        raise BenchError("no divider edge")
    pairs = []
    for edge in ref_edges[ref_edges > after]:
        nearest = div_edges[np.argmin(np.abs(div_edges - edge))]
        if abs(nearest - edge) < 0.5 * T_REF:
            pairs.append((edge, nearest))
    return np.array(pairs).reshape(-1, 2)


def phase_difference_pct(model_pairs, twin_pairs):
    """Largest difference of the compared phase errors, in percent of the model's largest error."""
    model_pairs = np.asarray(model_pairs, dtype=float)
    twin_pairs = np.asarray(twin_pairs, dtype=float)
    count = min(len(model_pairs), len(twin_pairs))
    if count < 2:
        raise BenchError(f"{count} comparisons to compare")
    if np.max(np.abs(model_pairs[:count, 0] - twin_pairs[:count, 0])) > 2e-12:
        raise BenchError("the model and the twin compare at different reference edges")
    model_error = model_pairs[:count, 1] - model_pairs[:count, 0]
    twin_error = twin_pairs[:count, 1] - twin_pairs[:count, 0]
    peak = np.max(np.abs(model_error))
    if peak == 0:
        raise BenchError("the model's phase error is zero everywhere")
    return 100.0 * float(np.max(np.abs(twin_error - model_error))) / peak


def twin_lines(text, tag, columns):
    """Rows of numbers that follow a tag in the step testbench's log."""
    rows = []
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0] == tag:
            if len(fields) != columns + 1:
                raise BenchError(f"garbled line {line!r}")
            try:
                rows.append([float(field) for field in fields[1:]])
            except ValueError:
                raise BenchError(f"garbled line {line!r}") from None
    return np.array(rows).reshape(-1, columns)


def twin_frequency_error(cycles, f_target):
    """Middle time and frequency error in ppm of each reference cycle, from the twin's phase at ref_pfd."""
    times = cycles[:, 0] * 1e-9
    phases = cycles[:, 1]
    if len(times) < 2 or np.any(np.diff(times) <= 0):
        raise BenchError("the twin's cycle record is short or out of order")
    return 0.5 * (times[1:] + times[:-1]), (np.diff(phases) / np.diff(times) / f_target - 1.0) * 1e6


# Twin from the pulsed fit

def code_ratio(at_9, at_15, code):
    """A side's ratio at a pump code, linear in the code between codes 9 and 15 and held beyond, as the twin takes it."""
    return at_9 + (at_15 - at_9) * min(max((code - 9) / 6.0, 0.0), 1.0)


def twin_values(fits):
    """The twin's pump ratios, unit current (mA, over a 5 ns window) and source scale from the pulsed fit.

    The source scale puts the twin's charge at DAC code 0 and zero error on the fitted one at code 9,
    less what the detector's reset overlap gives with the fitted up and down currents.
    """
    if 9 not in fits or 15 not in fits:
        raise BenchError("the pulsed fit needs pump codes 9 and 15")
    (up_9, down_9), (up_15, down_15) = fits[9].ratios(), fits[15].ratios()
    unit = fits[9].unit
    overlap = PUMP_UNIT * 10 * (up_9 - down_9) * T_RESET
    values = {"up_ratio_9": up_9, "up_ratio_15": up_15, "dn_ratio_9": down_9, "dn_ratio_15": down_15,
              "i_unit": 1e3 * unit / WINDOW, "source_scale": 1.0 + (fits[9].standing - overlap) / (16 * unit)}
    for name, value in values.items():
        if not np.isfinite(value) or value <= 0:
            raise BenchError(f"twin value {name} = {value} from the pulsed fit is not a positive number")
    return values


def fitted_gain(values, window_ns, ratio_value):
    """Trim gain in 1/256 that the twin's pulsed charges ask for at a window and word."""
    code = int(np.floor(ratio_value)) - 1
    scale = 0.5 * (code_ratio(values["up_ratio_9"], values["up_ratio_15"], code)
                   + code_ratio(values["dn_ratio_9"], values["dn_ratio_15"], code))
    unit = values["i_unit"] * 1e-3 * window_ns * 1e-9
    return 256.0 * pump.trim_gain(scale * (code + 1) * PUMP_UNIT, code, unit, T_REF)


def group_figures(groups, figures):
    """Fail unless every group that ran printed the figures that it owes, and return them by name."""
    owed = {"coldstart": [f"coldstart_{step}_{word}" for word in COLD_START_WORDS for step in COLD_START_STEPS],
            "steps": ["step_move_cycles", "step_search_cycles"]}
    found = {}
    for group in groups:
        for name in owed.get(group, []):
            if name not in figures:
                raise BenchError(f"group {group} printed no {name}")
            found[name] = figures[name]
    return found


def check_gains(values, figures):
    """Compare the testbench's fitted gains with the ones worked out here, and return them by case."""
    gains = {}
    for window, ratio_value in TRIM_CASES:
        name = f"fitted_{round(1000 * window)}ps_{round(1000 * ratio_value)}"
        expected = fitted_gain(values, window, ratio_value)
        if name not in figures:
            raise BenchError(f"the testbench printed no {name}")
        if abs(figures[name] - expected) > 0.01 * expected:
            raise BenchError(f"{name} = {figures[name]} in the testbench against {expected:.2f} from the pulsed fit")
        gains[(window, ratio_value)] = expected
    return gains


def plusargs(values):
    return [f"+{name}={value:.8g}" for name, value in values.items()]


# Simulator runs

def run(command, cwd, name, stream=False):
    """Run a tool, keep its log, stop on a non-zero exit, and return its output and CPU time."""
    process = subprocess.Popen(command, cwd=cwd, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    lines = []
    for line in process.stdout:
        lines.append(line)
        if stream:
            print(f"logic: {line.rstrip()}", flush=True)
    _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    text = "".join(lines)
    (Path(cwd) / f"{name}.log").write_text(text)
    if process.returncode != 0:
        tail = "\n".join(text.splitlines()[-20:])
        raise BenchError(f"{name} exited with {process.returncode}\n{tail}")
    return text, usage.ru_utime + usage.ru_stime


def rtl_sources():
    sources = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    if not sources:
        raise BenchError("no RTL under rtl/")
    return sources


def compile_design(work, top, testbench, output):
    sources = [str(ROOT / testbench), str(ROOT / TWIN)] if testbench else []
    command = ["iverilog", "-g2012", "-I", str(ROOT / "tb"), "-s", top, "-o", str(work / output)]
    result = subprocess.run(command + sources + rtl_sources(), capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"iverilog failed on {top}\n{result.stdout}{result.stderr}")


def model_deck(pump_values=None):
    # Take the model deck's circuit, set the phase step run and write the waveforms with their names
    text = (ROOT / MODEL_DECK).read_text()
    circuit, found, _ = text.partition(".control")
    if not found:
        raise BenchError(f"{MODEL_DECK} has no control block")
    values = {"n_int": N_INT, "n_step": N_INT, "word_start": WORD_START, "word_step": WORD_START, "gain": TRIM_GAIN,
              "cancel": 1,
              "tstep": "10u", "tstop": f"{T_STOP:.6g}", "tdiv0": f"{T_DIV0:.6g}", "tlate": f"{T_LATE:.6g}",
              "tcompare": f"{T_COMPARE:.6g}"}
    lines = []
    seen = set()
    for line in circuit.splitlines():
        if line.lower().startswith(".include") and "behavioural.sp" in line:
            line = f".include {ROOT / MODEL_BLOCKS}"
        if line.lower().startswith(".param"):
            for name, value in values.items():
                line, count = re.subn(rf"(?<![\w]){name}=[^\s]+", f"{name}={value}", line)
                if count:
                    seen.add(name)
        lines.append(line)
    missing = set(values) - seen
    if missing:
        raise BenchError(f"{MODEL_DECK} sets no {', '.join(sorted(missing))}")

    # Give the pump and DAC the twin's charges after the instance's last line
    if pump_values:
        starts = [index for index, line in enumerate(lines) if line.split()[:1] == ["Xpump"]]
        if len(starts) != 1:
            raise BenchError(f"{MODEL_DECK} has {len(starts)} Xpump instances, expected one")
        end = starts[0] + 1
        while end < len(lines) and lines[end].startswith("+"):
            end += 1
        lines.insert(end, "+ " + " ".join(f"{name}={value:.6g}" for name, value in pump_values.items()))
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "pre_osdi vco.osdi",
              "tran 5p $&tstop 0 10p", "wrdata step.txt v(outp) v(div) v(ref_pfd)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def model_run(runner, work, pump_values):
    # Build the oscillator and the datapath into the model's own folder and run the phase step there
    folder = work / "model"
    folder.mkdir(exist_ok=True)
    result = subprocess.run(["openvaf", str(ROOT / OSCILLATOR), "-o", str(folder / "vco.osdi")],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"openvaf failed\n{result.stdout}{result.stderr}")
    compile_design(folder, "pll_logic_ivl", None, "pll_logic.vvp")
    return runner.submit("model", model_deck(pump_values))


def step_comparison(work, folder, arguments):
    # Measure the model's run, then run the twin through the same start and phase step
    data = measure.read_wrdata(folder / "step.txt", ["v(outp)", "v(div)", "v(ref_pfd)"])
    osc = measure.rising_edges(data["time"], data["v(outp)"], THRESHOLD)
    div = measure.rising_edges(data["time"], data["v(div)"], THRESHOLD)
    ref = measure.rising_edges(data["time"], data["v(ref_pfd)"], THRESHOLD)
    delay = divider_delay(osc, div, T_COMPARE - T_REF)
    log(f"model: divider edge {delay * 1e12:.1f} ps after its oscillator edge")

    t_ref0 = T_DIV0 + T_LATE - PFD_DELAY
    arguments = [f"+n_int={N_INT}", f"+frac={WORD_START}", f"+gain={TRIM_GAIN}", "+cancel=1",
                 f"+t_ref0={t_ref0 * 1e9:.6f}", f"+t_compare={T_COMPARE * 1e9:.3f}", f"+t_stop={T_STOP * 1e9:.3f}",
                 f"+divider_delay={delay * 1e9:.6f}"] + arguments
    text, cpu = run(["vvp", "-n", str(work / "step.vvp")] + arguments, work, "twin_step")
    if not re.search(r"^step done: ", text, re.MULTILINE):
        raise BenchError("the twin's phase step did not finish")

    f_target = (N_INT + WORD_START / 2 ** 20) / T_REF
    model_pairs = comparisons(ref, div, T_COMPARE)
    twin_pairs = twin_lines(text, "compare", 4)[:, 1:3] * 1e-9
    if len(model_pairs) < LEAST_COMPARISONS or len(twin_pairs) < LEAST_COMPARISONS:
        raise BenchError(f"{len(model_pairs)} model and {len(twin_pairs)} twin comparisons, need {LEAST_COMPARISONS}")
    phase_pct = phase_difference_pct(model_pairs, twin_pairs)

    middle, model_ppm = measure.cycle_frequency_error(osc, ref, f_target)
    twin_middle, twin_ppm = twin_frequency_error(twin_lines(text, "cycle", 3), f_target)
    model_keep = middle > T_COMPARE
    twin_keep = twin_middle > T_COMPARE
    frequency_pct = measure.largest_difference_pct(middle[model_keep], model_ppm[model_keep],
                                                   twin_middle[twin_keep], twin_ppm[twin_keep])
    peak_error = np.max(np.abs(model_pairs[:, 1] - model_pairs[:, 0]))
    log(f"phase step: {len(model_pairs)} comparisons, model's largest phase error {peak_error * 1e12:.0f} ps and "
        f"frequency error {np.max(np.abs(model_ppm[model_keep])):.0f} ppm")
    log(f"twin against model: phase errors within {phase_pct:.2f} %, cycle frequency within {frequency_pct:.2f} % "
        f"of the model's peak")
    return max(phase_pct, frequency_pct), phase_pct, frequency_pct, cpu


def run_groups(work, groups, arguments, twin):
    # Run each group in its own vvp process, one after another, and return their logs and CPU
    runs = []
    cpu = 0.0
    for group in groups:
        text, group_cpu = run(["vvp", "-n", str(work / "cases.vvp"), f"+only={group}"] + arguments, work,
                              f"cases_{group}", stream=True)
        runs.append((group, text, twin))
        cpu += group_cpu
    return runs, cpu


def logic_bench(env, runner):
    work = env["dir"]
    for tool in ("iverilog", "vvp", "ngspice", "openvaf"):
        if not shutil.which(tool):
            raise BenchError(f"{tool} not found")
    wall = time.time()
    check_groups(testbench_groups((ROOT / CASES_FILE).read_text()), GROUPS_DESIGN, GROUPS_FITTED)

    # Compile the testbenches, then fit the pump and DAC from their own pulsed run at this corner
    log("compiling the testbenches and the model's logic")
    compile_design(work, "logic_tb", CASES_TB, "cases.vvp")
    compile_design(work, "logic_step_tb", STEP_TB, "step.vvp")
    log(f"corner {env['corner']}: pulsed pump and DAC for the twin, figures from the schematic")
    future_fit = runner.pool.submit(pulsed.run_short, runner, "pulsed", [(PULSED_LEVEL, PULSED_CODES)], log)

    # Run the groups that judge the logic alone on the design twin beside the pulsed run
    log(f"groups {', '.join(GROUPS_DESIGN)} on the twin's design values, beside the pulsed run")
    design_runs, design_cpu = run_groups(work, GROUPS_DESIGN, [], TWIN_DESIGN)
    fits, _ = future_fit.result()
    values = twin_values(fits)
    arguments = plusargs(values)
    log("twin from the pulsed fit: " + ", ".join(f"{name} {value:.5f}" for name, value in values.items()))

    # Start the model's phase step with the twin's pump and DAC, and run the cases beside it
    code = N_INT - 1
    pump_values = {"up_scale": code_ratio(values["up_ratio_9"], values["up_ratio_15"], code),
                   "dn_scale": code_ratio(values["dn_ratio_9"], values["dn_ratio_15"], code),
                   "iunit": values["i_unit"] * 1e-3, "source_scale": values["source_scale"]}
    log(f"ngspice: {MODEL_DECK} with a {T_LATE * 1e9:.1f} ns phase step at N.f = "
        f"{N_INT + WORD_START / 2 ** 20:.4f}, cancellation on, pump code {code} "
        + ", ".join(f"{name} {value:.5g}" for name, value in pump_values.items()))
    model = model_run(runner, work, pump_values)
    log(f"groups {', '.join(GROUPS_FITTED)} on the pulsed fit")
    fitted_runs, fitted_cpu = run_groups(work, GROUPS_FITTED, arguments, TWIN_FITTED)
    checks, failures, cases, figures = combine_runs(design_runs + fitted_runs)
    gains = check_gains(values, figures)
    cycles = group_figures(GROUPS_DESIGN + GROUPS_FITTED, figures)

    # Compare the twin with the model
    folder = model.result()
    step_pct, phase_pct, frequency_pct, step_cpu = step_comparison(work, folder, arguments)
    checks += 1
    if step_pct > STEP_LIMIT_PCT:
        failures += 1
        log(f"FAIL twin against model: {step_pct:.2f} % of the peak, more than {STEP_LIMIT_PCT:.0f} %")

    for name, count, failed in cases:
        log(f"{name}: {count} checks, {failed} failures")
    for word in COLD_START_WORDS:
        log(f"cold start at {word / 1000:.3f}: from the end of the bias wait, search done after "
            f"{cycles[f'coldstart_search_{word}']:.0f} cycles, first lock at N.f after {cycles[f'coldstart_lock_{word}']:.0f}, "
            f"trim done after {cycles[f'coldstart_trim_{word}']:.0f}, ready after {cycles[f'coldstart_ready_{word}']:.0f}")
    for (window, ratio_value), gain in gains.items():
        trimmed = figures[f"trim_{round(1000 * window)}ps_{round(1000 * ratio_value)}"]
        log(f"trim with a {window:.2f} ns window at {ratio_value}: {trimmed:.0f} against {gain:.1f} "
            f"from the pulsed fit ({100 * (trimmed - gain) / gain:+.1f} %)")
    print(f"failures = {failures}")
    print(f"checks = {checks}")
    print(f"twin_step_error_pct = {step_pct:.3f}")
    print(f"twin_step_phase_error_pct = {phase_pct:.3f}")
    print(f"twin_step_frequency_error_pct = {frequency_pct:.3f}")
    for name, value in figures.items():
        print(f"{name} = {value:g}")
    for name, value in values.items():
        print(f"twin_{name} = {value:.6g}")
    log(f"CPU: pulsed run {runner.cpu['pulsed']:.0f} s, cases {design_cpu:.0f} s beside it and {fitted_cpu:.0f} s "
        f"after it, model {runner.cpu['model']:.0f} s, twin step {step_cpu:.1f} s; {time.time() - wall:.0f} s wall")


if __name__ == "__main__":
    bench.run("logic", logic_bench)
