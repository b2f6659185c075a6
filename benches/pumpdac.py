#!/usr/bin/env python3
# Pulsed pump and DAC

import sys
from pathlib import Path

import numpy as np

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT))

from fnpll import bench, pulsed, pump  # noqa: E402

LEVELS = ("0.5", "0.9", "1.3")
SEGMENTS = (
    pulsed.Segment(9, (0, 5, -5, 20, -20, 100, -100, 300, -300, 1000, -1000), (4, -4, 8, -8, 12, -12, 16, -16)),
    pulsed.Segment(15, (0, 5, -5, 20, -20, 300, -300, 1000, -1000)),
)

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
    log(f"{len(steps)} reference cycles at each of {', '.join(f'{level} V' for level in LEVELS)} on out")
    (env["dir"] / pulsed.STEPS_FILE).write_text(pulsed.steps_file([steps]))
    runner.run("pumpdac", runner.fill(ROOT / pulsed.DECK), scan=pulsed.finished(LEVELS))
    cpu = runner.cpu["pumpdac"]

    results = {}
    for level in LEVELS:
        label = f"out {level} V"
        errors, charges = pulsed.measure_run(env["dir"] / f"pumpdac_{level}.txt", env["vdd"], steps, label, log)
        results[level] = pulsed.fit(steps, errors, charges, label, log)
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
        dac = result["dac"][SEGMENTS[0].code]
        print(f"dac_unit_{tag}_fc = {dac['fit'].unit * 1e15:.3f}")
        print(f"dac_fit_error_{tag}_fc = {dac['fit'].deviation * 1e15:.3f}")
        print(f"standing_{tag}_fc = {dac['standing'] * 1e15:.3f}")
        print(f"dac_memory_{tag}_fc = {dac['memory'] * 1e15:.4f}")
        print(f"residual_{tag}_fc = {max(result['residual'].values()) * 1e15:.3f}")

    bends = [bend for result in results.values() for fit in result["pump"].values() for bend in fit["bends"]]
    gated = np.concatenate([result["gated"] for result in results.values()])
    print(f"linearity_pct = {100 * max(bends):.2f}")
    print(f"residual_fc = {max(max(result['residual'].values()) for result in results.values()) * 1e15:.3f}")
    print(f"wrong_sign_steps = {sum(result['wrong'] for result in results.values())}")
    print(f"gated_charge_fc = {np.max(np.abs(gated)) * 1e15:.4f}")
    log(f"CPU: {cpu:.0f} s")


if __name__ == "__main__":
    bench.run("pumpdac", charges, folders=False)
