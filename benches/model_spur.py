#!/usr/bin/env python3
# Fractional spur by the mixed per-cycle method

import argparse
import dataclasses
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT))

from fnpll import bench, linear, modelcheck, noise, pulsed, sequences, spectrum, spur, tuning  # noqa: E402

F_REF = 50e6
BAND = spur.BAND

# Words of the bench, at N = 10, 13 and 15
# Near-integer words set the worst spurs, 10.25 is the word at which the first review found the divider's
# ratio latch at fault, and 13 + 1/32 is the method check's word.
WORDS = (10 + 2 ** -10, 10.001, 10.01, 10.02, 10.25,
         13 + 2 ** -10, 13.005, 13 + 1 / 32,
         15 + 2 ** -10, 15.003, 15.04)

# Words of the full sweep (make spur-sweep), five near each integer from 10 to 15
SWEEP_WORDS = tuple(n + offset for n in range(10, 16) for offset in (2 ** -10, 0.002, 0.005, 0.01, 0.03)) \
    + (10.25, 13 + 1 / 32)

# Mismatch draw of the DAC units; the sweep takes seeds 1 to 10
SEED = 1
SWEEP_SEEDS = range(1, 11)

# Comparisons a record: kept, after the settling ones
RECORD = 16384
SWEEP_RECORD = 65536

# Bands swept: 500 MHz lies in band 3 at ff_cold, 5 at tt and 7 at ss_hot, 750 MHz in band 9 at tt and
# 11 at ss_hot
BANDS = range(2, 13)

# Method check against the ngspice model, at the typical corner only to hold CI's time
CHECK_WORD = 13 + 1 / 32
CHECK_CORNERS = ("tt",)
CHECK_LIMIT_DB = 2.0

PARALLEL = 2
MODEL = ROOT / "model" / "behavioural.sp"


def log(message):
    print(f"model_spur: {message}", flush=True)


def pump_code(word):
    # Pump code of the register table's default, N - 1
    return int(np.floor(word)) - 1


def word_text(word):
    return f"{word:.10g}"


# Oscillator, filter and units

def oscillator_points(runner, words):
    # Sweep the bands with the oscillator bench's own deck and read each word's band, vctrl and gain
    deck = runner.fill(ROOT / "benches" / "vco.sp", replace={"foreach band": tuning.sweep_line(BANDS)})
    folder = runner.run("tuning", deck)
    table = tuning.read_table(folder / "tuning.csv", first_band=min(BANDS))
    points = {}
    for word in words:
        f_out = word * F_REF
        tuning.check_sweep(table, f_out)
        band, vctrl = tuning.choose_band(table, f_out)
        points[word] = {"f_out": f_out, "band": band, "vctrl": vctrl, "kvco": tuning.gain_at(table, f_out)}
        log(f"N.f = {word_text(word)}: band {band}, vctrl {vctrl:.3f} V, KVCO {points[word]['kvco'] / 1e6:.1f} MHz/V")
    return points


def unit_draw(runner, seed):
    # Draw the units' mismatch, then the nominal currents after mc_mm_switch is cleared, in one process
    # The corner's header sets a seed, and ngspice keeps the first seed option that it reads, so the
    # draw's own seed goes above the header.
    name = f"units_{seed}"
    text = runner.fill(ROOT / "benches" / "dac_units.sp",
                       title=f"* DAC unit currents, mismatch seed {seed}\n.option seed={seed}")
    folder = runner.run(name, text)
    mismatch = spur.unit_mismatch(spur.read_unit_sweep(folder / "units_draw.txt"),
                                  spur.read_unit_sweep(folder / "units_nominal.txt", units=1))
    log(f"mismatch seed {seed}: units {np.min(mismatch.units):.4f} to {np.max(mismatch.units):.4f} of nominal "
        f"(mean {np.mean(mismatch.units):.4f}, spread {100 * mismatch.spread():.2f} % rms), "
        f"source {mismatch.source:.4f}, source over 16 mean units {mismatch.source / np.mean(mismatch.units):.4f}")
    return mismatch


# Pump and DAC

def pump_levels(points, words):
    # One pulsed transient a pump code, with out at the median vctrl of its words
    groups = {}
    for word in words:
        groups.setdefault(pump_code(word), []).append(points[word]["vctrl"])
    levels = {}
    for code, values in sorted(groups.items()):
        levels[code] = float(np.median(values))
        log(f"pump code {code}: out held at {levels[code]:.4f} V, its words' vctrl {min(values):.3f} to "
            f"{max(values):.3f} V")
    return levels


def trim_code(fit, mismatch):
    # The trim settles where the mean unit cancels the pump
    gain = int(round(256 * fit.gain() / np.mean(mismatch.units)))
    if not 128 <= gain <= 255:
        raise RuntimeError(f"the trim's gain {gain}/256 at pump code {fit.code} is outside 128 to 255")
    return gain


# Logic sequences

class Codes:
    """Logic sequences by word, gain and cancellation, each run once."""

    def __init__(self, env, vvp, cycles):
        self.env = env
        self.vvp = vvp
        self.cycles = cycles
        self.runs = {}
        (env["dir"] / "logic").mkdir(exist_ok=True)

    def get(self, word, gain, cancel):
        # Cancellation off never reads the gain
        key = (word, gain if cancel else 0, cancel)
        if key not in self.runs:
            record = self.env["dir"] / "logic" / f"logic_{word_text(word)}_{'on' if cancel else 'off'}_g{key[1]}.txt"
            sequence = sequences.run(self.vvp, word, key[1], self.cycles, cancel, record)
            self.runs[key] = sequence
            log(f"logic at N.f = {word_text(word)}, cancellation {'on' if cancel else 'off'}, g = {key[1]}/256: "
                f"ratio {sequence.ratio.min():.0f} to {sequence.ratio.max():.0f}, divider phase "
                f"{sequence.phase.min():+.2f} to {sequence.phase.max():+.2f} periods, units "
                f"{sequence.units.min():.0f} to {sequence.units.max():.0f}")
        return self.runs[key]


# Mixed method

def word_spur(word, point, fit, flt, mismatch, sequence):
    loop = linear.Loop(flt, fit.slope, point["kvco"], sequences.exact_word(word))
    charges = spur.CurveCharges(fit, mismatch, sequence.unit_matrix())
    return spur.measure_spur(loop, sequence, charges)


def describe(result):
    excess = result.spur.level_dbc - result.floor_dbc
    return (f"{result.spur.level_dbc:7.2f} dBc at {result.spur.offset_hz / 1e6:.4f} MHz "
            f"({excess:4.1f} dB over the floor around it)")


def sweep_draw(words, points, fits, flt, mismatch, codes, seed):
    """Spur of every word with cancellation on and off under one mismatch draw.

    The results keep their spur and floor only, because the sweep's records would otherwise hold
    about a gigabyte; word_results gives a word's whole results again.
    """
    results = {}
    for word in words:
        whole = word_results(word, points, fits, flt, mismatch, codes)
        results.update({key: dataclasses.replace(result, phase=None, timing=None, residual=None)
                        for key, result in whole.items()})
        log(f"seed {seed}, N.f = {word_text(word)}, g = {trim_code(fits[pump_code(word)], mismatch)}/256: "
            f"cancellation on {describe(whole[(word, True)])}, off {describe(whole[(word, False)])}")
    return results


def word_results(word, points, fits, flt, mismatch, codes):
    fit = fits[pump_code(word)]
    gain = trim_code(fit, mismatch)
    return {(word, cancel): word_spur(word, points[word], fit, flt, mismatch, codes.get(word, gain, cancel))
            for cancel in (True, False)}


# Method check

def model_check_values(point, fit, flt, mismatch, gain):
    switch = 1 / spur.subckt_defaults(MODEL, "filter")["gon"]
    return spur.model_values(fit, mismatch, flt, gain, point["f_out"], point["kvco"], point["vctrl"], switch)


def line_spur(word, values, code, sequence):
    # The mixed method on the behavioural model's own straight lines
    defaults = spur.subckt_defaults(MODEL, "pfd")
    window = spur.subckt_defaults(MODEL, "refdelay")["window"]
    switch = 1 / spur.subckt_defaults(MODEL, "filter")["gon"]
    loop = spur.line_loop(values, code, sequences.exact_word(word), switch)
    charges = spur.line_charges(values, code, defaults["treset"], sequence.unit_matrix(), window)
    return spur.measure_spur(loop, sequence, charges)


def model_lobe(path, word, offset_hz):
    # The ngspice model's level at the mixed method's spur, from the oscillator edges of its record
    edges = spectrum.read_edges(path)
    frequency, bins, window_power = spectrum.phase_spectrum(edges, sequences.exact_word(word) * F_REF)
    return spectrum.lobe_dbc(frequency, bins, len(edges), window_power, offset_hz)


# Outputs

def write_results(env, name, results, seed):
    path = env["dir"] / name
    lines = ["word,seed,cancel,level_dbc,offset_mhz,floor_dbc"]
    for (word, cancel), result in results.items():
        lines.append(f"{word_text(word)},{seed},{int(cancel)},{result.spur.level_dbc:.3f},"
                     f"{result.spur.offset_hz / 1e6:.5f},{result.floor_dbc:.3f}")
    mode = "a" if path.exists() else "w"
    with open(path, mode) as output:
        output.write("\n".join(lines[1:] if mode == "a" else lines) + "\n")


def write_summary(env, words, results, corner):
    # Worst of the draws at each word, for the sweep's record
    lines = [f"# written by benches/model_spur.py at {corner}: mixed per-cycle method (model), pump, DAC, units, "
             f"filter and oscillator fitted from the schematic at the corner, mismatch seeds "
             f"{', '.join(str(seed) for seed in results)}",
             "word,on_dbc,on_offset_mhz,on_seed,off_dbc,off_offset_mhz,off_seed,reduction_db"]
    for word in words:
        fields = [word_text(word)]
        levels = []
        for cancel in (True, False):
            seed, level = noise.worst({seed: draw[(word, cancel)].spur.level_dbc for seed, draw in results.items()})
            result = results[seed][(word, cancel)]
            fields += [f"{level:.3f}", f"{result.spur.offset_hz / 1e6:.5f}", str(seed)]
            levels.append(level)
        fields.append(f"{levels[1] - levels[0]:.3f}")
        lines.append(",".join(fields))
    (env["dir"] / "spur_summary.csv").write_text("\n".join(lines) + "\n")
    log("wrote spur_summary.csv")


def write_spectrum(env, word, on, off, corner):
    # Spectra with cancellation on and off at one word, for the datasheet plot
    columns = []
    for result in (on, off):
        frequency, bins, window_power = spectrum.sequence_spectrum(result.phase, F_REF)
        columns.append(spectrum.bin_levels_dbc(bins, len(result.phase), window_power))
    keep = (frequency > 0) & (frequency <= 2 * BAND[1])
    path = env["dir"] / "spur_spectrum.csv"
    rows = [f"{f:.6g},{a:.3f},{b:.3f}" for f, a, b in zip(frequency[keep], columns[0][keep], columns[1][keep])]
    path.write_text(f"# model, parameters fitted from the schematic at {corner}, N.f = {word_text(word)}, "
                    f"on {on.spur.level_dbc:.2f} dBc at {on.spur.offset_hz / 1e6:.4f} MHz, "
                    f"off {off.spur.level_dbc:.2f} dBc at {off.spur.offset_hz / 1e6:.4f} MHz\n"
                    "frequency_hz,on_dbc_bin,off_dbc_bin\n" + "\n".join(rows) + "\n")
    log(f"wrote {path.name}")


# Bench

def run_bench(env, runner, arguments):
    started = time.time()
    words = SWEEP_WORDS if arguments.sweep else WORDS
    seeds = list(SWEEP_SEEDS) if arguments.sweep else [SEED]
    cycles = (SWEEP_RECORD if arguments.sweep else RECORD) + spur.SETTLE
    log(f"corner {env['corner']}, {env['vdd']} V, {env['temp']} C; every figure comes from the mixed "
        f"per-cycle method (model) with the pump, DAC, filter and oscillator fitted from the schematic here")

    # Tuning, filter and units side by side, the logic compiled meanwhile
    future_points = runner.pool.submit(oscillator_points, runner, words)
    future_draws = {seed: runner.pool.submit(unit_draw, runner, seed) for seed in seeds}
    future_filter = runner.pool.submit(bench.fitted_filter, runner, log)
    vvp = sequences.compile_logic(env["dir"], ROOT)
    codes = Codes(env, vvp, cycles)
    for word in words:
        codes.get(word, 0, False)
    points = future_points.result()

    # Pulsed pump and DAC, one transient a pump code
    levels = pump_levels(points, words)
    future_pulsed = runner.pool.submit(pulsed.run_short, runner, "pulsed",
                                       [(level, [code]) for code, level in levels.items()], log)
    fits, _ = future_pulsed.result()
    for code, fit in sorted(fits.items()):
        up, down = fit.ratios()
        log(f"pulsed pump code {code} with out at {fit.level:.3f} V: up {fit.up * 1e3:.4f} and down "
            f"{fit.down * 1e3:.4f} fC/ps ({up:.3f} and {down:.3f} of (code + 1) x 10 uA), DAC "
            f"{fit.unit * 1e15:.3f} fC a unit, {fit.standing * 1e15:+.3f} fC at code 0, "
            f"{fit.memory * 1e15:+.4f} fC for each code of the cycle before, g = {fit.gain():.4f}")
    flt = future_filter.result()
    draws = {seed: future.result() for seed, future in future_draws.items()}

    # Method check on the ngspice model, started before the long Python part
    check = None
    if not arguments.sweep and env["corner"] in CHECK_CORNERS:
        fit = fits[pump_code(CHECK_WORD)]
        gain = trim_code(fit, draws[SEED])
        values = model_check_values(points[CHECK_WORD], fit, flt, draws[SEED], gain)
        futures = {cancel: runner.pool.submit(modelcheck.run_check, runner, f"check_{'on' if cancel else 'off'}",
                                              CHECK_WORD, values, cancel, log)
                   for cancel in (True, False)}
        check = (values, gain, futures)
    elif not arguments.sweep:
        log(f"method check not run at {env['corner']}: it runs at {', '.join(CHECK_CORNERS)} only")

    # Every word under every draw
    results = {}
    for seed, mismatch in draws.items():
        results[seed] = sweep_draw(words, points, fits, flt, mismatch, codes, seed)
        write_results(env, "spur_words.csv", results[seed], seed)

    # Worst words over the draws
    worst = {}
    for cancel in (True, False):
        picks = {seed: spur.worst_word(results[seed], cancel) for seed in results}
        seed, _ = noise.worst({seed: result.spur.level_dbc for seed, (_, result) in picks.items()})
        worst[cancel] = (seed,) + picks[seed]
    on_seed, on_word, on = worst[True]
    off_seed, off_word, off = worst[False]
    write_summary(env, words, results, env["corner"])
    whole = word_results(on_word, points, fits, flt, draws[on_seed], codes)
    write_spectrum(env, on_word, whole[(on_word, True)], whole[(on_word, False)], env["corner"])

    # Method check: the same word on the model's straight lines
    check_db = None
    if check is not None:
        values, gain, futures = check
        code = pump_code(CHECK_WORD)
        differences = []
        for cancel in (True, False):
            name = f"check_{'on' if cancel else 'off'}"
            mixed = line_spur(CHECK_WORD, values, code, codes.get(CHECK_WORD, gain, cancel))
            model = futures[cancel].result()
            same = model_lobe(env["dir"] / name / "outp_edges.txt", CHECK_WORD, mixed.spur.offset_hz)
            differences.append(same - mixed.spur.level_dbc)
            log(f"method check at N.f = {word_text(CHECK_WORD)}, cancellation {'on' if cancel else 'off'}: mixed "
                f"method on the model's straight lines {describe(mixed)}; ngspice model {same:.2f} dBc there, "
                f"difference {differences[-1]:+.2f} dB; the model's own largest {model.level_dbc:.2f} dBc at "
                f"{model.offset_hz / 1e6:.4f} MHz")
        check_db = max(differences, key=abs)
        if abs(check_db) > CHECK_LIMIT_DB:
            log(f"the method check differs by {check_db:+.2f} dB, more than {CHECK_LIMIT_DB:.0f} dB")
    runner.pool.shutdown()

    # Report
    log(f"worst with cancellation on: N.f = {word_text(on_word)} (seed {on_seed}), {describe(on)}")
    log(f"worst with cancellation off: N.f = {word_text(off_word)} (seed {off_seed}), {describe(off)}")
    log("a lobe near its floor holds mostly the shaped quantization noise, so its level is an upper bound "
        "on the tone there")
    print(f"spur_on_dbc = {on.spur.level_dbc:.3f}")
    print(f"spur_off_dbc = {off.spur.level_dbc:.3f}")
    print(f"reduction_db = {off.spur.level_dbc - on.spur.level_dbc:.3f}")
    print(f"spur_on_word = {word_text(on_word)}")
    print(f"spur_on_offset_mhz = {on.spur.offset_hz / 1e6:.5f}")
    print(f"spur_on_over_floor_db = {on.spur.level_dbc - on.floor_dbc:.3f}")
    print(f"spur_off_word = {word_text(off_word)}")
    print(f"spur_off_offset_mhz = {off.spur.offset_hz / 1e6:.5f}")
    print(f"spur_off_over_floor_db = {off.spur.level_dbc - off.floor_dbc:.3f}")
    if arguments.sweep:
        print(f"spur_on_seed = {on_seed}")
        print(f"spur_off_seed = {off_seed}")
    if check_db is not None:
        print(f"method_check_db = {check_db:.3f}")
    runner.report(started)


def main():
    parser = argparse.ArgumentParser(description="Fractional spur sweep at one corner, run through signoff.")
    parser.add_argument("--sweep", action="store_true",
                        help=f"the full sweep: {len(SWEEP_WORDS)} words, {len(SWEEP_SEEDS)} mismatch draws, "
                             f"records of {SWEEP_RECORD} comparisons")
    arguments = parser.parse_args()
    bench.run("model_spur", lambda env, runner: run_bench(env, runner, arguments), parallel=PARALLEL,
              errors=(linear.LinearError, modelcheck.ModelCheckError))


if __name__ == "__main__":
    main()
