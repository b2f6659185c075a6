#!/usr/bin/env python3
# Pulsed pump and DAC

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT))

from fnpll import bench, pulsed, pump  # noqa: E402

LEVELS = ("0.5", "0.9", "1.3")

# Dense through zero, every 10 ps within 100 ps, then out to 1 ns
ERRORS = (0,) + tuple(error for size in (*range(10, 101, 10), 150, 200, 300, 500, 700, 1000)
                      for error in (size, -size))
SEGMENTS = (
    pulsed.Segment(9, ERRORS, (4, -4, 8, -8, 12, -12, 16, -16)),
    pulsed.Segment(15, ERRORS),
)

# Short run of the pump_offset bench
OFFSET_LEVEL = "0.9"
OFFSET_SEGMENTS = (pulsed.Segment(9, (0, 300, -300, 1000, -1000)),)

# Residual with cancellation: N.f for each pump code
WORDS = {9: 10.02, 15: 15.99}


def log(message):
    print(f"pumpdac: {message}", flush=True)


def residuals(level, result):
    # Rms charge a cycle left after cancellation, over a MASH 1-1-1 phase sequence in lock
    values = {}
    for code, word in WORDS.items():
        timing = pulsed.mash_timing(word)
        values[code] = pulsed.residual(result, code, timing)
        log(f"out {level} V, N.f = {word}: timing {np.std(timing) * 1e12:.0f} ps rms, "
            f"residual after cancellation {values[code] * 1e15:.3f} fC rms")
    return values


def charges(env, runner):
    log(f"corner {env['corner']}, {env['vdd']} V")
    steps = pulsed.plan(SEGMENTS, gated=True)
    log(f"{len(steps)} reference cycles at each of {', '.join(f'{level} V' for level in LEVELS)} on out, "
        "one ngspice process a level")
    measured = pulsed.run_transients(runner, "pumpdac", [(level, steps) for level in LEVELS], log, separate=True)

    results = {}
    for level in LEVELS:
        label = f"out {level} V"
        results[level] = pulsed.fit(steps, *measured[level], label, log)
        results[level]["residual"] = residuals(level, results[level])

    log("every figure below comes from the schematic at this corner")
    for level, result in results.items():
        tag = "v" + level.replace(".", "")
        for segment in SEGMENTS:
            code = segment.code
            fit = result["pump"][code]
            print(f"up_ratio_c{code}_{tag} = {pump.code_ratio(fit['up'].slope, code):.4f}")
            print(f"down_ratio_c{code}_{tag} = {pump.code_ratio(fit['down'].slope, code):.4f}")
            print(f"up_slope_c{code}_{tag}_fc_ps = {fit['up'].slope * 1e3:.5f}")
            print(f"down_slope_c{code}_{tag}_fc_ps = {fit['down'].slope * 1e3:.5f}")
            print(f"linearity_c{code}_{tag}_pct = {100 * max(fit['bends']):.2f}")
            print(f"zero_charge_c{code}_{tag}_fc = {fit['zero'] * 1e15:.3f}")
            print(f"bend_c{code}_{tag}_fc = {fit['departure'] * 1e15:.3f}")
        dac = result["dac"][SEGMENTS[0].code]
        print(f"dac_unit_{tag}_fc = {dac['fit'].unit * 1e15:.3f}")
        print(f"dac_fit_error_{tag}_fc = {dac['fit'].deviation * 1e15:.3f}")
        print(f"standing_{tag}_fc = {dac['standing'] * 1e15:.3f}")
        print(f"dac_memory_{tag}_fc = {dac['memory'] * 1e15:.4f}")
        print(f"residual_{tag}_fc = {max(result['residual'].values()) * 1e15:.3f}")

    bends = [bend for result in results.values() for fit in result["pump"].values() for bend in fit["bends"]]
    gated = np.concatenate([result["gated"] for result in results.values()])
    print(f"linearity_pct = {100 * max(bends):.2f}")
    print(f"bend_fc = {max(fit['departure'] for result in results.values() for fit in result['pump'].values()) * 1e15:.3f}")
    print(f"residual_fc = {max(max(result['residual'].values()) for result in results.values()) * 1e15:.3f}")
    print(f"wrong_sign_steps = {sum(result['wrong'] for result in results.values())}")
    print(f"gated_charge_fc = {np.max(np.abs(gated)) * 1e15:.4f}")
    log("CPU: " + ", ".join(f"{name} {cpu:.0f} s" for name, cpu in runner.cpu.items()))


def phase_offset(env, runner):
    # Static phase error that the pump's charge at zero error implies, nominal devices
    log(f"corner {env['corner']}, {env['vdd']} V")
    steps = pulsed.plan(OFFSET_SEGMENTS)
    log(f"{len(steps)} reference cycles with out at {OFFSET_LEVEL} V")
    measured = pulsed.run_transients(runner, "pump_offset", [(OFFSET_LEVEL, steps)], log)
    offsets = pulsed.lock_offsets(steps, *measured[OFFSET_LEVEL])
    for code, (offset, zero, up, down) in offsets.items():
        log(f"pump code {code}: {zero * 1e15:+.3f} fC at zero error, up {up * 1e6:.1f} and down {down * 1e6:.1f} uA, "
            f"so the charge is zero at {offset * 1e12:+.1f} ps")

    log("every figure below comes from the schematic at this corner")
    for code, (offset, zero, up, down) in offsets.items():
        print(f"zero_charge_c{code}_fc = {zero * 1e15:.3f}")
        print(f"up_slope_c{code}_fc_ps = {up * 1e3:.5f}")
        print(f"down_slope_c{code}_fc_ps = {down * 1e3:.5f}")
    print(f"phase_offset_ps = {max(abs(offset) for offset, *_ in offsets.values()) * 1e12:.3f}")
    log("CPU: " + ", ".join(f"{name} {cpu:.0f} s" for name, cpu in runner.cpu.items()))


def main():
    parser = argparse.ArgumentParser(description="Pulsed pump and DAC")
    parser.add_argument("--short", action="store_true",
                        help="one short transient at pump code 9 with out at 0.9 V, for the phase offset")
    arguments = parser.parse_args()
    if arguments.short:
        bench.run("pump_offset", phase_offset, folders=False)
    else:
        bench.run("pumpdac", charges, parallel=len(LEVELS), folders=False)


if __name__ == "__main__":
    main()
