# Pulsed pump and DAC plan and fit

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from fnpll import bench, measure, pump

T_REF = 20e-9
F_REF = 50e6
DECK = Path("benches") / "pumpdac.sp"
STEPS_FILE = "pumpdac_steps.sp"

# Settling cycles at the start of a run
# The deck's probe reads the comparison after them, so the step there must be planned at zero error.
SETTLE = 3
# Window gated and detector cleared for the last cycles, so that clear is never released mid-cycle
GATED_UNITS = (32, 0)

# Divider edge of cycle 0 at its source, before the probe's shift
DIV_EDGE = 6.5e-9
# Enables, pump code and clear change on the reference's falling edge, 7.5 ns after the comparison
CHANGE_AT = 14e-9
EDGE = 100e-12
BEFORE, AFTER = 6e-9, 14e-9
# Largest distance of a comparison from its planned error, after the probe's alignment
PLACED = 8e-12
# Chords are judged from the steps planned at 20 ps, which land within PLACED of it
CHORD_FROM = 12e-12

# Short plan of the benches that fit the loop at their own corner
# Dense near zero, so that the interpolated curve follows the pumpdac bench's dense sweep within about 0.6 fC at tt.
SHORT_ERRORS = (0, 10, -10, 20, -20, 50, -50, 100, -100, 300, -300, 1000, -1000)
SHORT_DAC = (-8, 8, 16, -16)

RESIDUAL_CYCLES = 20000


class PulsedError(measure.MeasureError):
    pass


@dataclass(frozen=True)
class Segment:
    """Steps at one pump code: its phase errors (ps) at DAC code 0, then its DAC codes at zero error."""

    code: int
    errors: tuple
    dac: tuple = ()


def step(kind, code, error=0, dac=0, clear=0):
    return {"kind": kind, "code": code, "error": error, "dac": dac, "clear": clear}


def plan(segments, gated=False):
    """Steps of one run, a reference cycle each.

    Each segment starts with settling cycles (SETTLE at the start, one after a change of pump
    code), then runs its errors, then its DAC codes followed by a step at code 0 that reads what
    the last code leaves in the next cycle. The first segment must start at zero error.
    """
    if not segments:
        raise PulsedError("a plan needs one or more segments")
    codes = [segment.code for segment in segments]
    if len(set(codes)) != len(codes):
        raise PulsedError(f"pump codes {codes} repeat")
    steps = []
    for index, segment in enumerate(segments):
        if not 0 <= segment.code <= 15:
            raise PulsedError(f"pump code {segment.code} is outside 0 to 15")
        if 0 not in segment.errors:
            raise PulsedError(f"pump code {segment.code} has no zero-error step")
        if segment.dac and segment.dac[-1] == 0:
            raise PulsedError("the last DAC code must not be 0, because the step after it reads its memory")
        if index == 0 and segment.errors[0] != 0:
            raise PulsedError("the first step after settling must be planned at zero error for the probe")
        steps += [step("settle", segment.code)] * (SETTLE if index == 0 else 1)
        steps += [step("pump", segment.code, error=error) for error in segment.errors]
        if segment.dac:
            steps += [step("dac", segment.code, dac=dac) for dac in segment.dac]
            steps.append(step("memory", segment.code))
    if gated:
        steps += [step("gated", segments[0].code, dac=units - 16, clear=1) for units in GATED_UNITS]
    return steps


def short_plan(codes):
    """Short plan for a few pump codes at one level of out, the DAC codes with the first."""
    return plan([Segment(code, SHORT_ERRORS, SHORT_DAC if index == 0 else ()) for index, code in enumerate(codes)])


def level_source(name, node, levels):
    # Write a source that takes each cycle's level at that cycle's change time, the first from the start
    points = [f"0 {{vdd*{levels[0]}}}"]
    for cycle in range(1, len(levels)):
        if levels[cycle] != levels[cycle - 1]:
            at = CHANGE_AT + (cycle - 1) * T_REF
            points.append(f"{at:.4e} {{vdd*{levels[cycle - 1]}}} {at + EDGE:.4e} {{vdd*{levels[cycle]}}}")
    return f"{name} {node} 0 pwl(" + "\n+ ".join(points) + ")"


def run_bits(runs, bit):
    """Each cycle's value of one pump code bit: a number, or a choice by the deck's run index where runs differ."""
    sequences = [[(entry["code"] >> bit) & 1 for entry in steps] for steps in runs]
    if all(sequence == sequences[0] for sequence in sequences):
        return sequences[0]
    return ["(" + "+".join(f"{values[cycle]}*(run=={index})" for index, values in enumerate(sequences)) + ")"
            for cycle in range(len(sequences[0]))]


def steps_file(runs):
    """Sources for the steps of every transient of the deck's loop, one list of steps a transient.

    The transients share the divider, enables and clear, and each can have its own pump codes.
    """
    if not runs or any(len(steps) != len(runs[0]) for steps in runs):
        raise PulsedError("every transient needs the same number of steps")
    shared = ("kind", "error", "dac", "clear")
    if any([tuple(entry[key] for key in shared) for entry in steps]
           != [tuple(entry[key] for key in shared) for entry in runs[0]] for steps in runs):
        raise PulsedError("the transients differ in more than their pump codes")
    steps = runs[0]
    lines = ["* steps of the pulsed pump and DAC bench"]

    # Divider: one 5 ns pulse a cycle, placed by the step's error and the probe's shift
    points = ["0 0"]
    for cycle, entry in enumerate(steps):
        rise = DIV_EDGE + cycle * T_REF + entry["error"] * 1e-12
        points.append(f"{{{rise:.5e}+div_shift}} 0 {{{rise + EDGE:.5e}+div_shift}} {{vdd}} "
                      f"{{{rise + 5e-9:.5e}+div_shift}} {{vdd}} {{{rise + 5e-9 + EDGE:.5e}+div_shift}} 0")
    lines.append("Vdiv div_src 0 pwl(" + "\n+ ".join(points) + ")")

    # Pump code bits
    for bit in range(4):
        lines.append(level_source(f"Vcode{bit}", f"code_src{bit}", run_bits(runs, bit)))

    # Thermometer enables, 16 + code units from unit 0
    for unit in range(32):
        lines.append(level_source(f"Ven{unit}", f"en_src{unit}",
                                  [int(unit < 16 + entry["dac"]) for entry in steps]))

    # Clear, released at 1 ns while both detector inputs are low, and raised for the gated cycles
    clear = [1] + [entry["clear"] for entry in steps]
    points = ["0 {vdd} 1n {vdd} 1.1n 0"]
    for cycle in range(1, len(steps)):
        if clear[cycle + 1] != clear[cycle]:
            at = CHANGE_AT + (cycle - 1) * T_REF
            points.append(f"{at:.4e} {{vdd*{clear[cycle]}}} {at + EDGE:.4e} {{vdd*{clear[cycle + 1]}}}")
    lines.append("Vclear clear_src 0 pwl(" + " ".join(points) + ")")

    stop = DIV_EDGE + (len(steps) - 1) * T_REF + 1e-9 + AFTER + 2e-9
    lines.append(f".csparam tstop = {stop:.4e}")
    return "\n".join(lines) + "\n"


def finished(levels):
    """A log scan that also wants every level's transient run to its end."""
    def scan(text):
        reversals = bench.scan_errors(text)
        for level in levels:
            if f"out at {level} V done" not in text:
                raise measure.MeasureError(f"ngspice did not finish the steps with out at {level} V")
        return reversals
    return scan


def measure_run(path, vdd, steps, label, log):
    """Phase error (s) and charge into out (C) of every step in one transient's record."""
    data = measure.read_wrdata(path, ["v(ref_pfd)", "v(div)", "i(vhold)"])
    half = 0.5 * vdd
    ref_edges = measure.rising_edges(data["time"], data["v(ref_pfd)"], half)
    div_edges = measure.rising_edges(data["time"], data["v(div)"], half)

    # Current into vhold's positive node is current into out
    errors, charges = pump.cycle_charges(data["time"], data["i(vhold)"], ref_edges, div_edges, len(steps),
                                         BEFORE, AFTER)
    for cycle, (entry, error, charge) in enumerate(zip(steps, errors, charges)):
        log(f"{label}, cycle {cycle}: {entry['kind']}, pump code {entry['code']}, "
            f"DAC code {entry['dac']:+d}, error {error * 1e12:+8.2f} ps (planned {entry['error']:+d}), "
            f"charge {charge * 1e15:+9.3f} fC")
        if entry["kind"] in ("pump", "dac") and abs(error - entry["error"] * 1e-12) > PLACED:
            raise PulsedError(f"cycle {cycle} with {label} landed {error * 1e12:+.2f} ps from ref_pfd, "
                              f"planned {entry['error']:+d} ps")
    return errors, charges


def step_arrays(steps, errors, charges):
    """Errors and charges of a run as arrays, with each step's kind, pump code and planned error."""
    errors = np.asarray(errors, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if len(errors) != len(steps) or len(charges) != len(steps):
        raise PulsedError(f"{len(errors)} errors and {len(charges)} charges for {len(steps)} steps")
    kinds = np.array([entry["kind"] for entry in steps])
    codes = np.array([entry["code"] for entry in steps])
    planned = np.array([entry["error"] for entry in steps])
    return errors, charges, kinds, codes, planned


def fit(steps, errors, charges, label, log, need_dac=True):
    """Pump sides of every code, the DAC line of every segment that has DAC steps, and the gated cycles.

    Without need_dac, a plan may lack DAC steps.
    """
    errors, charges, kinds, codes, planned = step_arrays(steps, errors, charges)
    dacs = np.array([entry["dac"] for entry in steps], dtype=float)
    result = {"pump": {}, "dac": {}}
    wrong = 0

    # Pump slopes, each side through the zero-error step
    for code in dict.fromkeys(codes[kinds == "pump"]):
        code = int(code)
        chosen = (kinds == "pump") & (codes == code)
        late, early = chosen & (planned >= 0), chosen & (planned <= 0)
        up = pump.pump_side(errors[late], charges[late], +1)
        down = pump.pump_side(errors[early], charges[early], -1)
        planned_zero = chosen & (planned == 0)
        zero = pump.zero_charge(errors[planned_zero], charges[planned_zero], up.slope, down.slope)
        bends = [pump.chord_error(errors[chosen], charges[chosen], zero, side.slope, sign, CHORD_FROM)
                 for side, sign in ((up, +1), (down, -1))]
        departure = pump.line_departure(errors[chosen], charges[chosen], zero, up.slope, down.slope)
        wrong += pump.wrong_signs(charges[chosen], zero, np.sign(planned[chosen]))
        result["pump"][code] = {"up": up, "down": down, "zero": zero, "bends": bends, "departure": departure,
                                "errors": errors[chosen], "charges": charges[chosen]}
        log(f"{label}, pump code {code}: up {up.slope * 1e3:.4f} fC/ps "
            f"({pump.code_ratio(up.slope, code):.3f} of (code + 1) x 10 uA, chords within "
            f"{100 * bends[0]:.1f} %), down {down.slope * 1e3:.4f} fC/ps "
            f"({pump.code_ratio(down.slope, code):.3f}, within {100 * bends[1]:.1f} %), "
            f"charge at zero error {zero * 1e15:+.2f} fC, at most {departure * 1e15:.2f} fC off the two lines")

    # DAC line at zero error, code 0 from the pump's own zero step, each moved to zero along the pump's slope
    previous = np.concatenate([[0.0], dacs[:-1]])
    for code in dict.fromkeys(codes[kinds == "dac"]):
        code = int(code)
        if code not in result["pump"]:
            raise PulsedError(f"DAC steps at pump code {code}, which has no pump steps")
        side = result["pump"][code]
        moved = charges - np.where(errors >= 0, side["up"].slope, side["down"].slope) * errors
        chosen = ((kinds == "dac") | ((kinds == "pump") & (planned == 0))) & (codes == code)
        standing = float(np.mean(moved[chosen & (dacs == 0)]))

        # Memory of the previous cycle's code, taken as linear in that code, and removed from every DAC step
        after = np.nonzero((kinds == "memory") & (codes == code))[0]
        if len(after) != 1 or kinds[after[0] - 1] != "dac":
            raise PulsedError(f"pump code {code} has no memory step right after its DAC steps")
        after = int(after[0])
        memory = (moved[after] - standing) / dacs[after - 1]
        corrected = moved - memory * previous
        dac = pump.dac_fit(dacs[chosen], corrected[chosen])
        wrong += pump.wrong_signs(corrected[chosen], standing, -np.sign(dacs[chosen]))
        result["dac"][code] = {"fit": dac, "standing": standing, "memory": memory, "codes": dacs[chosen],
                               "charges": corrected[chosen]}
        log(f"{label}: DAC {dac.unit * 1e15:.3f} fC a unit, largest departure from the line "
            f"{dac.deviation * 1e15:.3f} fC, code 0 {standing * 1e15:+.3f} fC, "
            f"{memory * 1e15:+.4f} fC in a cycle for each code of the cycle before")
    if need_dac and not result["dac"]:
        raise PulsedError("the plan has no DAC steps")

    # Window gated and detector cleared while the enables step
    result["gated"] = charges[kinds == "gated"]
    if len(result["gated"]):
        log(f"{label}: window gated and detector cleared, "
            f"{', '.join(f'{q * 1e15:+.4f}' for q in result['gated'])} fC")
    result["wrong"] = wrong
    return result


def lock_offsets(steps, errors, charges):
    """Phase error (s) at which each pump code's charge is zero: its charge at zero error over its mean slope.

    The sides are fitted as in fit, but a side may be flat or reversed, as a broken pump's is,
    so that such a pump still gives a figure. Returns {code: (offset, zero charge, up, down)}.
    """
    errors, charges, kinds, codes, planned = step_arrays(steps, errors, charges)
    offsets = {}
    for code in dict.fromkeys(codes[kinds == "pump"]):
        chosen = (kinds == "pump") & (codes == code)
        late, early = chosen & (planned >= 0), chosen & (planned <= 0)
        up = pump.pump_side(errors[late], charges[late], +1, positive=False).slope
        down = pump.pump_side(errors[early], charges[early], -1, positive=False).slope
        slope = 0.5 * (up + down)
        if slope <= 0:
            raise PulsedError(f"pump code {code}: mean slope {slope * 1e6:.1f} uA, so the charge has no zero to lock on")
        planned_zero = chosen & (planned == 0)
        zero = pump.zero_charge(errors[planned_zero], charges[planned_zero], up, down)
        offsets[int(code)] = (-zero / slope, zero, up, down)
    if not offsets:
        raise PulsedError("the plan has no pump steps")
    return offsets


def dac_of(result, code):
    # DAC line of the code's own segment, or of the first segment that has one
    return result["dac"].get(code, next(iter(result["dac"].values())))


def residual(result, code, timing):
    """Rms charge a cycle left after cancellation over a sequence of phase errors (s) in lock."""
    side = result["pump"][code]
    dac = dac_of(result, code)
    slope = 0.5 * (side["up"].slope + side["down"].slope)
    return pump.cancellation_residual(side["errors"], side["charges"], dac["codes"], dac["charges"],
                                      timing, slope / dac["fit"].unit, dac["memory"])


def mash_timing(word, cycles=RESIDUAL_CYCLES):
    # Phase error of a MASH 1-1-1 in lock at the word, in seconds about its mean
    period = 1.0 / (word * F_REF)
    timing = pump.mash_phase(word - int(word), cycles) * period
    return timing - np.mean(timing)


@dataclass(frozen=True)
class CodeFit:
    """What the loop takes from the pulsed run at one pump code (A, C and C a code)."""

    code: int
    level: float
    up: float
    down: float
    zero: float
    unit: float
    standing: float
    memory: float
    pump_errors: np.ndarray
    pump_charges: np.ndarray
    dac_codes: np.ndarray
    dac_charges: np.ndarray

    @property
    def slope(self):
        return 0.5 * (self.up + self.down)

    @property
    def current(self):
        """The mean slope as a pump current (A), for the loop's fits."""
        return self.slope

    def ratios(self):
        return pump.code_ratio(self.up, self.code), pump.code_ratio(self.down, self.code)

    def gain(self, window_scale=1.0):
        """Trim gain g that cancels this pump with this DAC, its charge scaled by window_scale."""
        return pump.trim_gain(self.slope, self.code, self.unit * window_scale, T_REF)

    def trim_code(self):
        """Gain that the trim settles on, in 1/256 within its range of 128 to 255."""
        gain = int(round(256 * self.gain()))
        if not 128 <= gain <= 255:
            raise PulsedError(f"fitted gain {gain}/256 at pump code {self.code} is outside the trim's 128 to 255")
        return gain

    def charges(self, timing, codes):
        """Pump and DAC charge of each cycle from the measured curves, the DAC's from code 0."""
        return pump.curve_charges(self.pump_errors, self.pump_charges, self.dac_codes, self.dac_charges,
                                  timing, codes, self.memory)


def code_fits(result, levels):
    """CodeFit of every pump code of a fitted run, with out at levels[code]."""
    fits = {}
    for code, side in result["pump"].items():
        dac = dac_of(result, code)
        fits[code] = CodeFit(code, levels[code], side["up"].slope, side["down"].slope, side["zero"],
                             dac["fit"].unit, dac["standing"], dac["memory"], side["errors"], side["charges"],
                             dac["codes"], dac["charges"])
    return fits


def run_folder(runner, name):
    # Folder in which the runner starts the deck of that name
    return runner.env["dir"] / name if runner.folders else runner.env["dir"]


def deck_text(runner, name, texts):
    """The deck that runs the given levels of out, with the steps file of the run called name."""
    text = runner.fill(DECK, replace={"foreach level": "foreach level " + " ".join(texts)})
    include = f".include {STEPS_FILE}\n"
    if text.count(include) != 1:
        raise PulsedError(f"{DECK} does not include {STEPS_FILE} exactly once")
    return text.replace(include, f".include {name}_steps.sp\n")


def run_transients(runner, name, runs, log, separate=False):
    """Run the steps of each level of out and read each cycle's phase error (s) and charge (C).

    runs lists (level text, steps). Together, every level is a transient of one ngspice process
    after one shared probe. Separate, each level is a process of its own with its own probe, run
    through the runner's pool. Returns {level text: (errors, charges)}.
    """
    texts = [text for text, _ in runs]
    if not runs or len(set(texts)) != len(texts):
        raise PulsedError(f"levels {texts} are empty or repeat, and each transient writes its own record by its level")
    groups = [(f"{name}_{text}", [(text, steps)]) for text, steps in runs] if separate else [(name, list(runs))]

    # Write every group's steps, then start the groups
    started = []
    for group, members in groups:
        folder = run_folder(runner, group)
        folder.mkdir(parents=True, exist_ok=True)
        (folder / f"{group}_steps.sp").write_text(steps_file([steps for _, steps in members]))
        levels = [text for text, _ in members]
        deck = deck_text(runner, group, levels)
        if separate:
            started.append((group, members, runner.submit(group, deck, scan=finished(levels))))
        else:
            started.append((group, members, None))
            runner.run(group, deck, scan=finished(levels))

    # Read each level's record once its process is done
    measured = {}
    for group, members, future in started:
        if future is not None:
            future.result()
        for text, steps in members:
            path = run_folder(runner, group) / f"pumpdac_{text}.txt"
            measured[text] = measure_run(path, runner.env["vdd"], steps, f"{name}, out {text} V", log)
    return measured


def run_short(runner, name, runs, log, separate=False):
    """Run the short plan and fit it.

    runs lists (out level, pump codes) for the transients, each from its own operating point.
    Each run needs as many codes as the others. By default every transient goes into one ngspice
    process after one shared probe. With separate, each is a process of its own, submitted to the
    runner's pool; a caller that itself runs in a thread of that pool must leave separate off,
    because it would wait on workers that its own task may hold. Returns {pump code: CodeFit} over
    all runs and the fitted run of each level. The run folders keep the decks, their logs, the
    steps and the records.
    """
    levels = [f"{level:.4f}" for level, _ in runs]
    if len(set(levels)) != len(levels):
        raise PulsedError(f"levels {levels} repeat, and each transient writes its own record by its level")
    plans = [short_plan(codes) for _, codes in runs]
    log(f"{name}: {len(plans[0])} reference cycles in each of " + ", ".join(
        f"pump code {', '.join(str(code) for code in codes)} with out at {text} V"
        for text, (_, codes) in zip(levels, runs)))
    measured = run_transients(runner, name, list(zip(levels, plans)), log, separate)

    fits = {}
    results = {}
    for text, (level, codes), steps in zip(levels, runs, plans):
        results[level] = fit(steps, *measured[text], f"{name}, out {text} V", log)
        for code, value in code_fits(results[level], {code: level for code in codes}).items():
            if code in fits:
                raise PulsedError(f"{name}: pump code {code} runs twice")
            fits[code] = value
    return fits, results
