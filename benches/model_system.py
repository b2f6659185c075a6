#!/usr/bin/env python3
# Relock after standby and cold start on the system model

import argparse
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT))

from fnpll import bench, linear, measure, pulsed, spur, system, tuning  # noqa: E402

F_REF = 50e6
T_REF = 1 / F_REF
LIMIT_PPM = 100.0
FIT_WIDTH = 400e-9

# Relock: the slowest end of the ratio range, four ways into standby
RELOCK_WORD = 10.02
CASES = ("largest |dphi|", "dphi near 0", "remainder near +0.5", "remainder near -0.5")
CASE_KEYS = ("largest", "zero", "plus_half", "minus_half")
SETTLE_CYCLES = 100
STANDBY_CYCLES = 50
RELOCK_CYCLES = 125
LEAD = 7
RELOCK_BIAS_CYCLES = 16
AIM_CYCLES = 64
FIRST_LOCK = 4e-6
STANDBY_DROOP_TIME = 100e-6
DROOP_LEVELS = (("0p5", 0.5), ("0p9", 0.9), ("1p3", 1.3))

# Cold start: a word whose trim at N x 50 MHz needs another band than N.f
# The bench stops after the first lock flag; the whole cold start through the trim is make coldstart.
COLD_WORD = 10.98
BIAS_CYCLES = 400
COLD_STOP = 20e-6
COLD_STOP_WHOLE = 150e-6

# Frequency change while running, from a word to one outside its band (make word-change)
CHANGE_WORDS = (12.5, 15.99)
CHANGE_SETTLE_CYCLES = 50
CHANGE_STOP = 45e-6


def log(message):
    print(f"model_system: {message}", flush=True)


# Blocks fitted at the corner


def oscillator_table(runner):
    # Sweep every band with the oscillator bench's own deck, because a search can try any of them
    folder = runner.run("tuning", runner.fill(ROOT / "benches" / "vco.sp"))
    table = tuning.read_table(folder / "tuning.csv")
    law = system.band_law(table)
    log(f"tuning: bands 0 to 15 from {table[0]['f_hz'][0] / 1e6:.1f} to {table[15]['f_hz'][-1] / 1e6:.1f} MHz "
        f"over 0.5 to 1.3 V")
    return table, law


def droop(runner):
    # Droop of C1 and of the control node over 100 us of standby, from the isolation bench's deck
    folder = runner.run("isolation", runner.fill(ROOT / "benches" / "isolation.sp"))
    figures = system.read_figures(folder / "isolation.log")
    table = {}
    for node, prefix in (("c1", "droop_c1"), ("out", "droop_out"), ("wake", "wake_vctrl")):
        names = [f"{prefix}_{text}_mv" for text, _ in DROOP_LEVELS]
        missing = [name for name in names if name not in figures]
        if missing:
            raise RuntimeError(f"the isolation deck printed no {', '.join(missing)}")
        table[node] = np.array([figures[name] * 1e-3 for name in names])
        log(f"{prefix} after {STANDBY_DROOP_TIME * 1e6:.0f} us of standby: " + ", ".join(
            f"{figures[name]:+.3f} mV from {level} V" for name, (_, level) in zip(names, DROOP_LEVELS)))
    return table


def droop_at(table, vctrl, flt):
    """Droops to apply at vctrl: out's from the hold, and C1's so that the level after the wake is the deck's.

    The deck's wake carries the switches' charges on top of the leakage, so C1 takes whatever the shared
    level of the leakage alone leaves of the deck's control voltage at the ring's release.
    """
    levels = [level for _, level in DROOP_LEVELS]
    at = {node: float(np.interp(vctrl, levels, values)) for node, values in table.items()}
    out = flt.c2 + flt.c3
    shared = (flt.c1 * at["c1"] + out * at["out"]) / (flt.c1 + out)
    c1 = at["c1"] + (at["wake"] - shared) * (flt.c1 + out) / flt.c1
    log(f"at {vctrl:.4f} V: droop of C1 {at['c1'] * 1e3:+.3f} mV and of out {at['out'] * 1e3:+.3f} mV share to "
        f"{shared * 1e3:+.3f} mV, the deck's wake gives {at['wake'] * 1e3:+.3f} mV at the release, so C1 takes "
        f"{c1 * 1e3:+.3f} mV")
    return {"c1": c1, "out": at["out"], "leak_c1": at["c1"], "wake": at["wake"]}


def pump_fit(runner, level, code):
    fits, _ = pulsed.run_short(runner, "pulsed", [(level, [code])], log)
    fit = fits[code]
    up, down = fit.ratios()
    log(f"pulsed pump code {code} with out at {level:.3f} V: up {fit.up * 1e6:.1f} uA ({up:.3f}), down "
        f"{fit.down * 1e6:.1f} uA ({down:.3f}), DAC {fit.unit * 1e15:.3f} fC a unit, g = {fit.gain():.4f}")
    return fit


def model_values(fit, flt):
    # Nominal units: neither relock nor the cold start depends on their mismatch
    switch = 1 / spur.subckt_defaults(system.BLOCKS, "filter")["gon"]
    values = spur.model_values(fit, spur.Mismatch.nominal(), flt, fit.trim_code(), 1.0, 1.0, 0.9, switch)
    return {key: values[key] for key in system.PUMP_KEYS + system.FILTER_KEYS}


def port_delay(runner):
    # Delays from the analog top to the logic: clk_ref's route, which the model leaves out, and the kit
    # buffers on up, dn and win
    folder = runner.run("ports", runner.fill(ROOT / "benches" / "logic_ports.sp"))
    delay, route, edges = system.port_delay(system.read_figures(folder / "ports.log"))
    log("ports to the logic: " + ", ".join(f"{name[5:-3]} {value * 1e12:.1f}" for name, value in edges.items())
        + f" ps; kit buffers {delay * 1e12:.1f} ps, clk_ref's route {route * 1e12:.1f} ps")
    if abs(route) > system.MAX_STEP:
        raise RuntimeError(f"clk_ref comes {route * 1e12:.1f} ps after ref_pfd, more than the model's step of "
                           f"{system.MAX_STEP * 1e12:.0f} ps at which it takes the two as one")
    return delay


def fitted_blocks(runner, word, with_droop):
    # Tuning, filter, droop and the ports to the logic side by side, then the pump at the word's control voltage
    future_table = runner.pool.submit(oscillator_table, runner)
    future_filter = runner.pool.submit(bench.fitted_filter, runner, log)
    future_droop = runner.pool.submit(droop, runner) if with_droop else None
    future_ports = runner.pool.submit(port_delay, runner)
    table, law = future_table.result()
    band, _ = tuning.choose_band(table, word * F_REF)
    vctrl = system.law_vctrl(law, band, word * F_REF)
    code = int(np.floor(word)) - 1
    log(f"N.f = {word}: band {band}, vctrl {vctrl:.4f} V on the model's law, pump code {code} of the reset table")
    fit = pump_fit(runner, vctrl, code)
    flt = future_filter.result()
    droops = future_droop.result() if with_droop else None
    return table, law, band, vctrl, fit, flt, droops, future_ports.result()


# Relock

def frequency_error(run, word):
    # Frequency at each reference edge from a line fitted over the 400 ns around it
    edges, phase, ran = system.cycle_phase(run.time, run.waves["v(fctl)"], run.level("vco_en"),
                                           run.time[0], run.time[-1])
    centres, frequency = system.fitted_frequency(edges, phase, ran, FIT_WIDTH)
    return centres, (frequency / (word * F_REF) - 1) * 1e6


def relock_times(run, word, wake_times, ends):
    """Time from each wake to the first fitted frequency after the last one more than 100 ppm off."""
    centres, error = frequency_error(run, word)
    times = []
    for wake, end in zip(wake_times, ends):
        inside = centres < end
        times.append(system.settle_after(centres[inside], error[inside], wake, LIMIT_PPM))
    return times


def run_relock(env, runner):
    started = time.time()
    word = RELOCK_WORD
    log(f"corner {env['corner']}, {env['vdd']} V, {env['temp']} C; relock on the system model (behavioural "
        f"blocks fitted from the schematic here, the logic's RTL), droop from the isolation bench's schematic")
    _, law, band, vctrl, fit, flt, droops, ports = fitted_blocks(runner, word, True)
    relock(env, runner, word, law, band, vctrl, model_values(fit, flt), fit.trim_code(),
           droop_at(droops, vctrl, flt), ports)
    runner.report(started)


def relock(env, runner, word, law, band, vctrl, values, gain, applied, ports):
    # Standby of the model is shorter than 100 us: the droop goes in at the rate that reaches it
    t_isolated = system.isolated_time(STANDBY_CYCLES)
    log(f"droop applied at {vctrl:.4f} V: C1 {applied['c1'] * 1e3:+.3f} mV, out {applied['out'] * 1e3:+.3f} mV, "
        f"spread over the {t_isolated * 1e9:.0f} ns that C1 is isolated in the model's standby of "
        f"{STANDBY_CYCLES} cycles")

    # One run holds the four entries, one after another
    parameters = {"SCRIPT": 1, "WORD": system.word_register(word),
                  "MODE": system.mode_register(True, band, gain), "SETTLE_CYCLES": SETTLE_CYCLES,
                  "STANDBY_CYCLES": STANDBY_CYCLES, "RELOCK_CYCLES": RELOCK_CYCLES, "LEAD": LEAD,
                  "BIAS_CYCLES": RELOCK_BIAS_CYCLES}
    t_stop = FIRST_LOCK + (SETTLE_CYCLES + len(CASES) * (AIM_CYCLES + STANDBY_CYCLES + RELOCK_CYCLES + 8)) * T_REF
    folder = env["dir"] / "relock"
    system.compile_folder(folder, parameters)
    deck = system.fill_deck(law, values, t_stop, vctrl, applied["c1"], applied["out"], t_isolated, port_delay=ports)
    log(f"relock: N.f = {word}, band {band}, g = {gain}/256 held, {t_stop * 1e6:.1f} us")
    runner.run("relock", deck)
    run = system.read_run(folder, log_name="relock.log")

    # Each entry's kept phase, isolation and wake
    entries = system.standby_entries(run, len(CASES))
    wakes = [entry.wake for entry in entries]
    ends = [entry.request for entry in entries[1:]] + [run.time[-1]]
    for entry, name in zip(entries, CASES):
        if not entry.aimed_reached(name):
            raise RuntimeError(f"standby with {name} kept dphi = {entry.kept:+.4f}, aimed at {entry.aimed:+.4f}")
        drift = entry.isolated / t_isolated - 1
        if abs(drift) > 0.02:
            raise RuntimeError(f"C1 was isolated for {entry.isolated * 1e9:.0f} ns in standby with {name}, "
                               f"{100 * drift:+.1f} % from the {t_isolated * 1e9:.0f} ns that the droop assumes")
    times = relock_times(run, word, wakes, ends)

    # Report
    for entry, name, key, value in zip(entries, CASES, CASE_KEYS, times):
        log(f"standby with {name}: kept dphi {entry.kept:+.4f} periods (remainder {entry.remainder:+.4f}), "
            f"{value * 1e6:.3f} us from the wake's write to 100 ppm")
        print(f"relock_{key}_us = {value * 1e6:.4f}")
        print(f"kept_dphi_{key} = {entry.kept:.5f}")
    worst = int(np.argmax(times))
    log(f"worst: standby with {CASES[worst]}, {times[worst] * 1e6:.3f} us (model)")
    print(f"droop_c1_mv = {applied['leak_c1'] * 1e3:.4f}")
    print(f"droop_out_mv = {applied['out'] * 1e3:.4f}")
    print(f"wake_vctrl_mv = {applied['wake'] * 1e3:.4f}")
    print(f"relock_us = {times[worst] * 1e6:.4f}")


# Cold start

def run_coldstart(env, runner, whole):
    started = time.time()
    word = COLD_WORD
    t_stop = COLD_STOP_WHOLE if whole else COLD_STOP
    log(f"corner {env['corner']}, {env['vdd']} V, {env['temp']} C; cold start on the system model (behavioural "
        f"blocks fitted from the schematic here, the logic's RTL)")
    _, law, band, vctrl, fit, flt, _, ports = fitted_blocks(runner, word, False)
    values = model_values(fit, flt)
    parameters = {"SCRIPT": 0, "WORD": system.word_register(word), "MODE": system.mode_register(True),
                  "BIAS_CYCLES": BIAS_CYCLES}
    folder = env["dir"] / "coldstart"
    system.compile_folder(folder, parameters)
    deck = system.fill_deck(law, values, t_stop, 0.9, port_delay=ports)
    log(f"cold start: N.f = {word} (band {band} at {vctrl:.3f} V on the model's law), trim from 177/256, "
        f"{t_stop * 1e6:.0f} us")
    runner.run("coldstart", deck)
    run = system.read_run(folder, log_name="coldstart.log")
    steps = system.coldstart_steps(run, whole)
    # The sequencer holds N.f for 64 cycles after its lock flag and then leaves for the trim's own search, so lock is
    # judged up to that search
    centres, error = frequency_error(run, word)
    search_starts = system.rises(run.time, run.level("search_busy"))
    leave = search_starts[1] if len(search_starts) > 1 else run.time[-1]
    inside = centres <= leave - FIT_WIDTH / 2
    lock = steps.first_search_end + system.settle_after(centres[inside], error[inside], steps.first_search_end,
                                                        LIMIT_PPM)

    for name, value in steps.describe().items():
        log(f"{name}: {value * 1e6:.3f} us")
    log(f"lock at N.f to 100 ppm, held to the trim's search: {(lock - steps.bias_ready) * 1e6:.3f} us after the bias "
        f"wait (model)")
    print(f"lock_us = {(lock - steps.bias_ready) * 1e6:.4f}")
    print(f"search_us = {(steps.first_search_end - steps.bias_ready) * 1e6:.4f}")
    print(f"lock_flag_us = {(steps.first_lock_flag - steps.bias_ready) * 1e6:.4f}")
    if whole:
        final = system.settle_after(centres, error, steps.ready, LIMIT_PPM) + steps.ready
        print(f"trim_end_us = {(steps.ready - steps.bias_ready) * 1e6:.4f}")
        print(f"ready_lock_us = {(final - steps.bias_ready) * 1e6:.4f}")
    else:
        log("the run stops before the trim ends; make coldstart runs the whole cold start")
    runner.report(started)


def run_word_change(env, runner):
    started = time.time()
    first, second = CHANGE_WORDS
    log(f"corner {env['corner']}, {env['vdd']} V, {env['temp']} C; frequency change while running on the system "
        f"model (behavioural blocks fitted from the schematic here, the logic's RTL)")
    table, law, band, vctrl, fit, flt, _, ports = fitted_blocks(runner, first, False)
    second_band, second_vctrl = tuning.choose_band(table, second * F_REF)
    log(f"N.f = {second}: band {second_band} at {second_vctrl:.3f} V")
    values = model_values(fit, flt)
    parameters = {"SCRIPT": 2, "WORD": system.word_register(first), "NEXT_WORD": system.word_register(second),
                  "MODE": system.mode_register(True, trim=fit.trim_code()), "SETTLE_CYCLES": CHANGE_SETTLE_CYCLES,
                  "BIAS_CYCLES": RELOCK_BIAS_CYCLES}
    folder = env["dir"] / "word_change"
    system.compile_folder(folder, parameters)
    runner.run("word_change", system.fill_deck(law, values, CHANGE_STOP, 0.9, port_delay=ports))
    run = system.read_run(folder, log_name="word_change.log")
    writes = [time for time, text in run.events if text.startswith("next word")]
    if len(writes) != 1:
        raise RuntimeError(f"the run shows {len(writes)} writes of the next word, expected one")
    centres, error = frequency_error(run, second)
    after = system.settle_after(centres, error, writes[0], LIMIT_PPM)
    searches = system.rises(run.time, run.level("search_busy"))
    log(f"band searches start at {', '.join(f'{time * 1e6:.3f}' for time in searches)} us; word written at "
        f"{writes[0] * 1e6:.3f} us")
    log(f"{first} to {second} while running: {after * 1e6:.3f} us from the write to 100 ppm (model)")
    print(f"word_change_us = {after * 1e6:.4f}")
    runner.report(started)


def main():
    parser = argparse.ArgumentParser(description="Relock or cold start on the system model, run through signoff")
    parser.add_argument("run", choices=("relock", "coldstart", "word_change"))
    parser.add_argument("--whole", action="store_true", help="cold start through the end of the trim")
    arguments = parser.parse_args()
    bodies = {"relock": run_relock, "coldstart": lambda env, runner: run_coldstart(env, runner, arguments.whole),
              "word_change": run_word_change}
    bench.run(f"model_{arguments.run}", bodies[arguments.run], parallel=3,
              errors=(system.SystemModelError, linear.LinearError))


if __name__ == "__main__":
    main()
