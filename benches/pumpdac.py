#!/usr/bin/env python3
# Pulsed pump and DAC

import sys
from pathlib import Path

import numpy as np

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT))

from fnpll import bench, measure, pump  # noqa: E402

T_REF = 20e-9
F_REF = 50e6
LEVELS = ("0.5", "0.9", "1.3")
PUMP_CODES = (9, 15)
DAC_PUMP_CODE = 9
ERRORS_PS = {9: (0, 5, -5, 20, -20, 100, -100, 300, -300, 1000, -1000),
             15: (0, 5, -5, 20, -20, 300, -300, 1000, -1000)}
DAC_CODES = (4, -4, 8, -8, 12, -12, 16, -16)
# Window gated and detector cleared for the last cycles, so that clear is never released mid-cycle
GATED_UNITS = (32, 0)
SETTLE = 3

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

# Residual with cancellation: N.f for each pump code
WORDS = {9: 10.02, 15: 15.99}
RESIDUAL_CYCLES = 20000


def log(message):
    print(f"pumpdac: {message}", flush=True)


def step(kind, code, error=0, dac=0, clear=0):
    return {"kind": kind, "code": code, "error": error, "dac": dac, "clear": clear}


def plan():
    # Settle, pump code 9's errors, the DAC codes at zero error, pump code 15's errors, then the gated window
    # The DAC's last code is -16, and the step after it reads what that code leaves in the next cycle.
    steps = [step("settle", DAC_PUMP_CODE)] * SETTLE
    steps += [step("pump", 9, error=error) for error in ERRORS_PS[9]]
    steps += [step("dac", DAC_PUMP_CODE, dac=dac) for dac in DAC_CODES]
    steps += [step("memory", DAC_PUMP_CODE), step("settle", 15)]
    steps += [step("pump", 15, error=error) for error in ERRORS_PS[15]]
    steps += [step("gated", DAC_PUMP_CODE, dac=units - 16, clear=1) for units in GATED_UNITS]
    return steps


def level_source(name, node, levels):
    # Write a source that takes each cycle's level at that cycle's change time, the first from the start
    points = [f"0 {{vdd*{levels[0]}}}"]
    for cycle in range(1, len(levels)):
        if levels[cycle] != levels[cycle - 1]:
            at = CHANGE_AT + (cycle - 1) * T_REF
            points.append(f"{at:.4e} {{vdd*{levels[cycle - 1]}}} {at + EDGE:.4e} {{vdd*{levels[cycle]}}}")
    return f"{name} {node} 0 pwl(" + "\n+ ".join(points) + ")"


def steps_file(steps):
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
        lines.append(level_source(f"Vcode{bit}", f"code_src{bit}", [(entry["code"] >> bit) & 1 for entry in steps]))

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


def finished(text):
    # The log scan, and every level's steps run to their end
    reversals = bench.scan_errors(text)
    for level in LEVELS:
        if f"out at {level} V done" not in text:
            raise measure.MeasureError(f"ngspice did not finish the steps with out at {level} V")
    return reversals


def measure_level(env, level, steps):
    # Charge and error of every cycle with out at this level
    data = measure.read_wrdata(env["dir"] / f"pumpdac_{level}.txt", ["v(ref_pfd)", "v(div)", "i(vhold)"])
    half = 0.5 * env["vdd"]
    ref_edges = measure.rising_edges(data["time"], data["v(ref_pfd)"], half)
    div_edges = measure.rising_edges(data["time"], data["v(div)"], half)

    # Current into vhold's positive node is current into out
    errors, charges = pump.cycle_charges(data["time"], data["i(vhold)"], ref_edges, div_edges, len(steps),
                                         BEFORE, AFTER)
    for cycle, (entry, error, charge) in enumerate(zip(steps, errors, charges)):
        log(f"out {level} V, cycle {cycle}: {entry['kind']}, pump code {entry['code']}, "
            f"DAC code {entry['dac']:+d}, error {error * 1e12:+8.2f} ps (planned {entry['error']:+d}), "
            f"charge {charge * 1e15:+9.3f} fC")
        if entry["kind"] in ("pump", "dac") and abs(error - entry["error"] * 1e-12) > PLACED:
            raise RuntimeError(f"cycle {cycle} with out at {level} V landed {error * 1e12:+.2f} ps from ref_pfd, "
                               f"planned {entry['error']:+d} ps")
    return errors, charges


def fit_level(level, steps, errors, charges):
    kinds = np.array([entry["kind"] for entry in steps])
    codes = np.array([entry["code"] for entry in steps])
    planned = np.array([entry["error"] for entry in steps])
    dacs = np.array([entry["dac"] for entry in steps], dtype=float)
    result = {"pump": {}}
    wrong = 0

    # Pump slopes, each side through the zero-error step
    for code in PUMP_CODES:
        chosen = (kinds == "pump") & (codes == code)
        up = pump.pump_side(errors[chosen], charges[chosen], +1)
        down = pump.pump_side(errors[chosen], charges[chosen], -1)
        zero = pump.zero_charge(errors[chosen], charges[chosen], up.slope, down.slope)
        bends = [pump.chord_error(errors[chosen], charges[chosen], zero, side.slope, sign, CHORD_FROM)
                 for side, sign in ((up, +1), (down, -1))]
        wrong += pump.wrong_signs(charges[chosen], zero, np.sign(planned[chosen]))
        result["pump"][code] = {"up": up, "down": down, "zero": zero, "bends": bends,
                                "errors": errors[chosen], "charges": charges[chosen]}
        log(f"out {level} V, pump code {code}: up {up.slope * 1e3:.4f} fC/ps "
            f"({pump.code_ratio(up.slope, code):.3f} of (code + 1) x 10 uA, chords within "
            f"{100 * bends[0]:.1f} %), down {down.slope * 1e3:.4f} fC/ps "
            f"({pump.code_ratio(down.slope, code):.3f}, within {100 * bends[1]:.1f} %), "
            f"charge at zero error {zero * 1e15:+.2f} fC")

    # DAC line at zero error, code 0 from the pump's own zero step, each moved to zero along the pump's slope
    fit = result["pump"][DAC_PUMP_CODE]
    moved = charges - np.where(errors >= 0, fit["up"].slope, fit["down"].slope) * errors
    chosen = (kinds == "dac") | ((kinds == "pump") & (codes == DAC_PUMP_CODE) & (planned == 0))
    standing = float(np.mean(moved[chosen & (dacs == 0)]))

    # Memory of the previous cycle's code, taken as linear in that code, and removed from every DAC step
    after = int(np.nonzero(kinds == "memory")[0][0])
    memory = (moved[after] - standing) / dacs[after - 1]
    previous = np.concatenate([[0.0], dacs[:-1]])
    corrected = moved - memory * previous
    dac = pump.dac_fit(dacs[chosen], corrected[chosen])
    wrong += pump.wrong_signs(corrected[chosen], standing, -np.sign(dacs[chosen]))
    result["dac"] = {"fit": dac, "standing": standing, "memory": memory, "codes": dacs[chosen],
                     "charges": corrected[chosen]}
    log(f"out {level} V: DAC {dac.unit * 1e15:.3f} fC a unit, largest departure from the line "
        f"{dac.deviation * 1e15:.3f} fC, code 0 {standing * 1e15:+.3f} fC, "
        f"{memory * 1e15:+.4f} fC in a cycle for each code of the cycle before")

    # Window gated and detector cleared while the enables step
    result["gated"] = charges[kinds == "gated"]
    log(f"out {level} V: window gated and detector cleared, "
        f"{', '.join(f'{q * 1e15:+.4f}' for q in result['gated'])} fC")
    result["wrong"] = wrong
    return result


def residuals(level, result):
    # Rms charge a cycle left after cancellation, over a MASH 1-1-1 phase sequence in lock
    dac = result["dac"]
    values = {}
    for code, word in WORDS.items():
        fit = result["pump"][code]
        period = 1.0 / (word * F_REF)
        timing = pump.mash_phase(word - int(word), RESIDUAL_CYCLES) * period
        timing = timing - np.mean(timing)
        slope = 0.5 * (fit["up"].slope + fit["down"].slope)
        values[code] = pump.cancellation_residual(fit["errors"], fit["charges"], dac["codes"], dac["charges"],
                                                  timing, slope / dac["fit"].unit, dac["memory"])
        log(f"out {level} V, N.f = {word}: timing {np.std(timing) * 1e12:.0f} ps rms, "
            f"residual after cancellation {values[code] * 1e15:.3f} fC rms")
    return values


def main():
    env = bench.environment("pumpdac")
    log(f"corner {env['corner']}, {env['vdd']} V")
    steps = plan()
    log(f"{len(steps)} reference cycles at each of {', '.join(f'{level} V' for level in LEVELS)} on out")
    (env["dir"] / "pumpdac_steps.sp").write_text(steps_file(steps))
    runner = bench.Runner(env, "pumpdac", folders=False)
    try:
        runner.run("pumpdac", runner.deck(ROOT / "benches" / "pumpdac.sp"), scan=finished)
    except bench.SimulationError as error:
        sys.exit(f"pumpdac: {error}")
    cpu = runner.cpu["pumpdac"]

    results = {}
    for level in LEVELS:
        errors, charges = measure_level(env, level, steps)
        results[level] = fit_level(level, steps, errors, charges)
        results[level]["residual"] = residuals(level, results[level])

    log("every figure below comes from the schematic at this corner")
    for level, result in results.items():
        tag = "v" + level.replace(".", "")
        for code in PUMP_CODES:
            fit = result["pump"][code]
            print(f"up_ratio_c{code}_{tag} = {pump.code_ratio(fit['up'].slope, code):.4f}")
            print(f"down_ratio_c{code}_{tag} = {pump.code_ratio(fit['down'].slope, code):.4f}")
            print(f"up_slope_c{code}_{tag}_fc_ps = {fit['up'].slope * 1e3:.5f}")
            print(f"down_slope_c{code}_{tag}_fc_ps = {fit['down'].slope * 1e3:.5f}")
            print(f"linearity_c{code}_{tag}_pct = {100 * max(fit['bends']):.2f}")
            print(f"zero_charge_c{code}_{tag}_fc = {fit['zero'] * 1e15:.3f}")
        print(f"dac_unit_{tag}_fc = {result['dac']['fit'].unit * 1e15:.3f}")
        print(f"dac_fit_error_{tag}_fc = {result['dac']['fit'].deviation * 1e15:.3f}")
        print(f"standing_{tag}_fc = {result['dac']['standing'] * 1e15:.3f}")
        print(f"dac_memory_{tag}_fc = {result['dac']['memory'] * 1e15:.4f}")
        print(f"residual_{tag}_fc = {max(result['residual'].values()) * 1e15:.3f}")

    bends = [bend for result in results.values() for fit in result["pump"].values() for bend in fit["bends"]]
    gated = np.concatenate([result["gated"] for result in results.values()])
    print(f"linearity_pct = {100 * max(bends):.2f}")
    print(f"residual_fc = {max(max(result['residual'].values()) for result in results.values()) * 1e15:.3f}")
    print(f"wrong_sign_steps = {sum(result['wrong'] for result in results.values())}")
    print(f"gated_charge_fc = {np.max(np.abs(gated)) * 1e15:.4f}")
    log(f"CPU: {cpu:.0f} s")


if __name__ == "__main__":
    main()
