#!/usr/bin/env python3
# Jitter budget bench

import argparse
import re
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT))

from fnpll import bench, linear, measure, noise, pulsed, sequences, tuning  # noqa: E402

CAVEAT = "estimate from simulated sensitivities and device noise"
F_REF = 50e6
T_REF = 1 / F_REF
WORDS = (10.02, 15.99)
# Near-integer words, each in the band and at the pump code of a ring word whose ring and pump runs it
# reuses, so that each needs only its own logic sequence. The quantization term rises towards the integer.
SHARED = {10.01: 10.02, 10.001: 10.02, 10 + 2 ** -10: 10.02}
# Bands swept: 10.02 and 15.99 lie in bands 5 and 10 at tt
BANDS = range(2, 13)
F_LOW = 10e3
F_HIGH = 25e6
# The pulsed pump and DAC run queues with the ring and loop noise runs once the tuning sweep has given vctrl.
PARALLEL = 2

# Ring kicks
# The spacing's golden-ratio fraction spreads the kicks over the cycle whatever the exact period.
KICKS = 20
KICK_SPACING = 4.618034
KICK_CHARGE = 2e-15
KICK_WIDTH = 10e-12
KICK_EDGE = 2e-12
KICK_START = 12e-9
KICK_SETTLE_EDGES = 2
STEPS_PER_CYCLE = 120
LINEARITY_WORD = 15.99
SUPPLY_STEP = 20e-6
SUPPLY_SETTLE = 4e-9
SUPPLY_CYCLES = 12

# Ring noise
NOISE_POINTS = 16
RING_NODES = 8
F_NODE = 1e4
F_SPECTRUM = (1e3, 1e8)

# Logic, and the detector's reset and DAC window for the pump's noise
LOGIC_CYCLES = 8192
WINDOW = 5e-9
PFD_RESET = 300e-12

# Reference path
REF_TAP = 2.5e-9
TAP_STAGES = 4

# Filter sweep
FILTER_TOP = 200e6


def log(message):
    print(f"model_jitter: {message}", flush=True)



# Operating points

def oscillator_table(runner):
    # Sweep the bands about both words at this corner with the oscillator bench's own deck
    deck = runner.fill(ROOT / "benches" / "vco.sp", replace={"foreach band": tuning.sweep_line(BANDS)})
    folder = runner.run("tuning", deck)
    table = tuning.read_table(folder / "tuning.csv", first_band=min(BANDS))
    for word in list(WORDS) + list(SHARED):
        tuning.check_sweep(table, word * F_REF)
    return table


def operating_points(table):
    points = {}
    for word in list(WORDS) + list(SHARED):
        f_out = word * F_REF
        band, vctrl = tuning.choose_band(table, f_out)
        curve = table[band]
        points[word] = {
            "f_out": f_out,
            "band": band,
            "vctrl": vctrl,
            "kvco": tuning.gain_at(table, f_out),
            "f_curve": float(np.interp(vctrl, curve["vctrl"], curve["f_hz"])),
        }
        log(f"N.f = {word}: band {band}, vctrl {vctrl:.3f} V, KVCO {points[word]['kvco'] / 1e6:.0f} MHz/V")
    for word, ring_word in SHARED.items():
        if points[word]["band"] != points[ring_word]["band"] or pump_code(word) != pump_code(ring_word):
            raise RuntimeError(f"N.f = {word} lies in band {points[word]['band']} at pump code {pump_code(word)}, "
                               f"not with N.f = {ring_word} in band {points[ring_word]['band']}, "
                               "so it cannot reuse that word's runs")
    return points


def band_params(point):
    bits = " ".join(f"band_bit{i}={(point['band'] >> i) & 1}" for i in range(4))
    return f".param vctrl_op={point['vctrl']:.4f} {bits}"


# Ring impulse sensitivity

def kick_schedule(point):
    period = 1 / point["f_curve"]
    starts = KICK_START + np.arange(KICKS) * KICK_SPACING * period
    return period, starts


def isf_params(point, linearity):
    period, starts = kick_schedule(point)
    amplitude = KICK_CHARGE / KICK_WIDTH

    def pulses(scale):
        points = ["0 0"]
        for start in starts:
            points.append(f"{start:.6e} 0 {start + KICK_EDGE:.6e} {scale * amplitude:.6e} "
                          f"{start + KICK_WIDTH:.6e} {scale * amplitude:.6e} {start + KICK_WIDTH + KICK_EDGE:.6e} 0")
        return " ".join(points)

    t_supply = starts[-1] + KICK_SPACING * period
    t_stop = t_supply + SUPPLY_SETTLE + (SUPPLY_CYCLES + 1) * period
    lines = [
        band_params(point),
        f".csparam tmax={period / STEPS_PER_CYCLE:.6e} tstop={t_stop:.6e} linearity={int(linearity)}",
        f"Ikick 0 xkick.xvco.a2 pwl({pulses(1)})",
        f"Isupply 0 xkick.xvco.vtop pwl(0 0 {t_supply:.6e} 0 {t_supply + 0.2e-9:.6e} {SUPPLY_STEP:.6e})",
    ]
    if linearity:
        lines += [
            "Xkick2 vdd vctrl band_src0 band_src1 band_src2 band_src3 en_src ring_cell",
            f"Ikick2 0 xkick2.xvco.a2 pwl({pulses(2)})",
        ]
    return "\n".join(lines) + "\n", t_supply


def analyse_isf(folder, point, linearity, t_supply, vdd):
    period, starts = kick_schedule(point)
    data = measure.read_wrdata(folder / "ring_isf.txt")
    time_axis = data["time"]
    ref_edges = measure.rising_edges(time_axis, data["v(xref.outp)"], 0.5 * vdd)
    kick_edges = measure.rising_edges(time_axis, data["v(xkick.outp)"], 0.5 * vdd)

    # Phase shift of each kick and where in the cycle it fell
    shifts, period = noise.kick_phase_shifts(ref_edges, kick_edges, starts, KICK_SETTLE_EDGES)
    node = data["v(xref.xvco.a2)"]
    settled = time_axis > KICK_START - 3 * period
    middle = 0.5 * (np.max(node[settled]) + np.min(node[settled]))
    node_edges = measure.rising_edges(time_axis, node, middle)
    centres = starts + 0.5 * (KICK_WIDTH + KICK_EDGE)
    phases = noise.kick_phases(node_edges, centres)
    isf = shifts / KICK_CHARGE
    result = {"phases": phases, "isf": isf, "period": period}
    log(f"N.f = {point['f_out'] / F_REF}: {len(isf)} kicks of {KICK_CHARGE * 1e15:.1f} fC on a2, "
        f"sensitivity {np.min(isf):.3g} to {np.max(isf):.3g} rad/C, rms {np.sqrt(np.mean(isf ** 2)):.3g}, "
        f"mean {np.mean(isf):.3g}")

    # Compare kicks of twice the charge
    if linearity:
        double_edges = measure.rising_edges(time_axis, data["v(xkick2.outp)"], 0.5 * vdd)
        doubled, _ = noise.kick_phase_shifts(ref_edges, double_edges, starts, KICK_SETTLE_EDGES)
        result["linearity"] = noise.linearity_error(shifts, doubled, 2.0)
        log(f"linearity: kicks of {2 * KICK_CHARGE * 1e15:.1f} fC differ from twice the "
            f"{KICK_CHARGE * 1e15:.1f} fC ones by {100 * result['linearity']:.1f} % of the largest shift")

    # Frequency against ring supply current
    window = (t_supply + SUPPLY_SETTLE, time_axis[-1])
    frequencies = []
    for edges in (ref_edges, kick_edges):
        inside = edges[(edges > window[0]) & (edges < window[1])]
        if len(inside) < 8:
            raise measure.MeasureError("too few edges after the supply current step")
        frequencies.append(1 / np.polyfit(np.arange(len(inside)), inside, 1)[0])
    result["hz_per_amp"] = (frequencies[1] - frequencies[0]) / SUPPLY_STEP
    log(f"ring frequency per supply current {result['hz_per_amp'] * 1e-9:.1f} kHz/uA "
        f"({frequencies[0] / 1e6:.2f} MHz free)")

    # Node voltages at evenly spread points of one cycle before the kicks
    first = node_edges[node_edges < starts[0] - period][-1]
    times = first + np.arange(NOISE_POINTS) / NOISE_POINTS * period
    names = [f"a{i}" for i in range(1, 5)] + [f"b{i}" for i in range(1, 5)] + ["top"]
    vectors = [f"v(xref.xvco.{name if name != 'top' else 'vtop'})" for name in names]
    result["snapshot"] = {name: np.interp(times, time_axis, data[vector]) for name, vector in zip(names, vectors)}
    result["point_phases"] = (times - first) / period
    return result


# Ring noise

def ring_noise_params(point, snapshot):
    lines = [band_params(point),
             f".csparam points={NOISE_POINTS} f_node={F_NODE:g} f_low={F_SPECTRUM[0]:g} f_high={F_SPECTRUM[1]:g}"]
    for name, values in snapshot.items():
        for index, value in enumerate(values):
            lines.append(f".csparam hold_{name}_{index}={value:.5f}")
    return "\n".join(lines) + "\n"


def tail_device(name):
    # Everything in the bias block, and every oscillator device outside the stages (a1 to b4)
    if ".xbias." in name:
        return True
    match = re.search(r"\.xvco\.(x\w+?)\.", name)
    return bool(match) and not re.search(r"[ab][1-4]$", match.group(1))


def analyse_ring_noise(folder, isf):
    # Node a2 at each frozen point
    white = []
    flicker = {}
    for index in range(NOISE_POINTS):
        table = noise.read_table(folder / f"ring_noise_node_{index}.txt", "frequency")
        devices = noise.split_contributions(table)
        white.append(sum(value[0][0] for value in devices.values()))
        for device, (_, device_flicker) in devices.items():
            flicker.setdefault(device, np.zeros(NOISE_POINTS))[index] = device_flicker[0]
    white = np.array(white)
    coefficients = noise.ring_noise_coefficients(isf["phases"], isf["isf"], isf["point_phases"],
                                                 white, flicker, F_NODE, RING_NODES)
    log(f"ring devices: white {np.sqrt(np.min(white)):.3g} to {np.sqrt(np.max(white)):.3g} A/rtHz on a2, "
        f"phase noise {coefficients[0]:.3g}/f^2 + {coefficients[1]:.3g}/f^3 rad^2/Hz")

    # Supply current from the bias block and the ring's own mirror
    table = noise.read_table(folder / "ring_noise_supply.txt", "frequency")
    devices = noise.split_contributions(table)
    bias = sum(white + flick for name, (white, flick) in devices.items() if ".xbias." in name)
    tail = sum(white + flick for name, (white, flick) in devices.items() if tail_device(name))
    log(f"ring supply current noise at 100 kHz: {np.sqrt(np.interp(1e5, table['frequency'], tail)) * 1e9:.3g} "
        f"nA/rtHz ({np.sqrt(np.interp(1e5, table['frequency'], bias)) * 1e9:.3g} from the bias block)")
    return coefficients, table["frequency"], tail


# Pump, DAC, filter and reference path

def loop_noise_params(points):
    lines = [f".csparam words={len(WORDS)} f_low={F_SPECTRUM[0]:g} f_high={F_SPECTRUM[1]:g} f_filter={FILTER_TOP:g}"]
    for index, word in enumerate(WORDS):
        code = int(word) - 1
        bits = " ".join(f"code{bit}_{index}={(code >> bit) & 1}" for bit in range(4))
        lines.append(f".csparam vctrl_{index}={points[word]['vctrl']:.4f} {bits}")
    return "\n".join(lines) + "\n"


def read_currents(path):
    currents = {}
    for line in measure.read_whole_text(path).splitlines():
        fields = line.split()
        if len(fields) != 2:
            raise measure.MeasureError(f"{path}: bad line {line!r}")
        currents[fields[0]] = float(fields[1])
    return currents


def spectrum_of(path):
    table = noise.read_table(path, "frequency")
    return table["frequency"], table["onoise_spectrum"] ** 2


def analyse_loop_noise(folder, temp):
    currents = read_currents(folder / "loop_currents.txt")
    result = {}

    # Fit the filter to its simulated admittance
    flt, misfit = linear.fit_filter(*linear.read_filter_sweep(folder / "loop_filter.txt"))
    result["filter"] = flt
    log(f"filter fit: R1 {flt.r1 / 1e3:.2f} kOhm, C1 {flt.c1 * 1e12:.1f} pF, C2 {flt.c2 * 1e12:.2f} pF, "
        f"R3 {flt.r3 / 1e3:.2f} kOhm, C3 {flt.c3 * 1e12:.2f} pF, largest error {100 * misfit:.2f} % "
        f"to {FILTER_TOP / 1e6:.0f} MHz")

    # Reference path: starve current of one delay stage
    table = noise.read_table(folder / "loop_delay.txt", "frequency")
    devices = noise.split_contributions(table)
    own = sum(white + flick for name, (white, flick) in devices.items() if "xsncopy" in name)
    common = sum(white + flick for name, (white, flick) in devices.items() if "xsncopy" not in name)
    result["delay"] = {"frequency": table["frequency"], "own": own, "common": common,
                       "current": abs(currents["starve_current"])}

    # Pump and DAC in each state
    for index, word in enumerate(WORDS):
        idle = currents[f"state_0_{index}"]
        up = currents[f"state_1_{index}"] - idle
        down = idle - currents[f"state_2_{index}"]
        entry = {"up_current": up, "down_current": down, "standing": currents[f"state_3_{index}"] - idle}
        for state, name in ((1, "up"), (2, "down"), (3, "window")):
            entry[name] = spectrum_of(folder / f"loop_pump_{state}_{index}.txt")
        result[word] = entry
        log(f"N.f = {word}: pump up {up * 1e6:.1f} uA, down {down * 1e6:.1f} uA, "
            f"window at code 0 leaves {entry['standing'] * 1e9:.1f} nA")
    result["temp"] = temp
    return result


# Quantization residual from the logic

def pump_code(word):
    # Pump code of the register table's default, N - 1
    return int(word) - 1


def logic_sequence(env, word, vvp, gain):
    sequence = sequences.run(vvp, word, gain, LOGIC_CYCLES, record=env["dir"] / f"logic_{word}.txt")
    log(f"logic at N.f = {word}, g = {gain}/256: ratio {sequence.ratio.min():.0f} to {sequence.ratio.max():.0f} "
        f"(mean {sequence.ratio.mean():.5f}), divider phase {sequence.phase.min():.2f} to "
        f"{sequence.phase.max():.2f} periods, units {sequence.units.min():.0f} to {sequence.units.max():.0f}")
    return sequence.phase, sequence.units


# Budget

def quantization_source(loop, residual, dipole):
    # Phase density of the per-cycle charges and their dipoles through the pump transfer
    frequency, current = noise.charge_psd(residual, dipole, F_REF)
    keep = frequency > 0
    frequency, current = frequency[keep], current[keep]
    # Hold the end bins out to the band's edges
    if frequency[0] > F_LOW:
        frequency = np.concatenate(([F_LOW], frequency))
        current = np.concatenate(([current[0]], current))
    if frequency[-1] < F_HIGH:
        frequency = np.concatenate((frequency, [F_HIGH]))
        current = np.concatenate((current, [current[-1]]))
    return frequency, current * np.abs(linear.pump_transfer(loop, frequency)) ** 2


def budget(word, point, isf, ring, loop_data, fit, result, phase, units):
    f_out = point["f_out"]
    entry = loop_data[word]
    icp = 0.5 * (entry["up_current"] + entry["down_current"])
    loop = linear.Loop(loop_data["filter"], icp, point["kvco"], word)
    grid = noise.log_grid(F_LOW, F_HIGH)
    log(f"N.f = {word}: loop from Icp {icp * 1e6:.1f} uA and KVCO {point['kvco'] / 1e6:.0f} MHz/V, "
        f"bandwidth {linear.bandwidth_hz(loop) / 1e6:.2f} MHz, peaking {linear.peaking_db(loop)[0]:.2f} dB")
    sources = {}

    # Ring devices and supply current, high-passed by the loop
    oscillator = np.abs(linear.oscillator_transfer(loop, grid)) ** 2
    sources["ring"] = (grid, noise.ring_phase_noise(grid, ring["coefficients"]) * oscillator)
    supply = np.exp(np.interp(np.log(grid), np.log(ring["frequency"]), np.log(ring["supply"])))
    sources["mirror"] = (grid, noise.supply_phase_noise(grid, supply, isf["hz_per_amp"]) * oscillator)

    # Pump and DAC current, each on for its share of the cycle
    residual, dipole, timing = noise.fitted_charge_sequences(phase, units, 1 / f_out, fit.charges, fit.slope)
    duty_up = (PFD_RESET + np.mean(np.maximum(timing, 0))) / T_REF
    duty_down = (PFD_RESET + np.mean(np.maximum(-timing, 0))) / T_REF
    duty_window = WINDOW / T_REF
    pump_psd = 0
    for name, duty in (("up", duty_up), ("down", duty_down), ("window", duty_window)):
        frequency, psd = entry[name]
        gated = noise.gated_psd(psd, psd[-1], duty)
        pump_psd = pump_psd + np.exp(np.interp(np.log(grid), np.log(frequency), np.log(gated)))
    pump = np.abs(linear.pump_transfer(loop, grid)) ** 2
    sources["pump"] = (grid, pump_psd * pump)
    log(f"N.f = {word}: pump on {100 * duty_up:.1f} % (up) and {100 * duty_down:.1f} % (down), "
        f"DAC units on {100 * duty_window:.0f} % of each cycle")

    # Filter resistors
    r1 = noise.resistor_psd(loop.filter.r1, loop_data["temp"])
    r3 = noise.resistor_psd(loop.filter.r3, loop_data["temp"])
    sources["resistor"] = (grid, r1 * np.abs(linear.r1_transfer(loop, grid)) ** 2
                           + r3 * np.abs(linear.r3_transfer(loop, grid)) ** 2)

    # Reference path timing through the delay line's starve current
    delay = loop_data["delay"]
    timing_psd = 0
    for part, span, count in ((delay["common"], REF_TAP, 1), (delay["own"], REF_TAP / TAP_STAGES, TAP_STAGES)):
        floor = part[-1]
        slow = np.maximum(part - floor, 0)
        timing_psd = timing_psd + count * (span / delay["current"]) ** 2 * (slow + floor / (span * F_REF))
    timing_grid = np.exp(np.interp(np.log(grid), np.log(delay["frequency"]), np.log(timing_psd)))
    reference = np.abs(linear.reference_transfer(loop, grid)) ** 2
    sources["reference"] = (grid, (2 * np.pi * F_REF) ** 2 * timing_grid * reference)

    # Quantization residual and charge doublet with the pulsed charges
    sources["quantization"] = quantization_source(loop, residual, dipole)
    left = pulsed.residual(result, fit.code, timing)
    log(f"N.f = {word}: charge left a cycle {np.std(residual) * 1e15:.2f} fC rms, pump charge "
        f"{np.std(fit.slope * timing) * 1e15:.1f} fC rms, dipole {np.std(dipole) * 1e24:.2f} fC ns rms, "
        f"timing offset {np.mean(timing) * 1e12:+.1f} ps; the pulsed curves leave {left * 1e15:.3f} fC rms "
        f"after cancellation by an exact code")

    # Same sequence on straight lines of the fitted slope and unit, for the curves' share
    straight, straight_dipole, _ = noise.charge_sequences(phase, units, 1 / f_out, fit.slope, fit.unit)
    lines = noise.jitter_seconds(*quantization_source(loop, straight, straight_dipole), f_out, F_LOW, F_HIGH)
    log(f"N.f = {word}: straight lines of the fitted slope and unit would leave {np.std(straight) * 1e15:.2f} fC rms "
        f"and {lines * 1e12:.2f} ps of quantization jitter")

    # Spot values at 1 MHz
    spot = 1e6
    free_ring = noise.ring_phase_noise(np.array([spot]), ring["coefficients"])[0]
    free_supply = noise.supply_phase_noise(np.array([spot]), np.interp(spot, ring["frequency"], ring["supply"]),
                                           isf["hz_per_amp"])[0]
    locked = sum(np.interp(np.log(spot), np.log(f), psd) for f, psd in sources.values())
    log(f"N.f = {word}: free-running ring at 1 MHz {noise.single_sideband_dbc(free_ring):.1f} dBc/Hz from its "
        f"devices and {noise.single_sideband_dbc(free_supply):.1f} dBc/Hz from its supply current; "
        f"locked output {noise.single_sideband_dbc(locked):.1f} dBc/Hz")

    # Integrate each source
    contributions = {name: noise.jitter_seconds(f, psd, f_out, F_LOW, F_HIGH) for name, (f, psd) in sources.items()}
    total = float(np.sqrt(sum(value ** 2 for value in contributions.values())))
    return {"sources": sources, "contributions": contributions, "total": total, "f_out": f_out, "residual": left}


def word_tag(word):
    # Figure name of a word, 10.001 as n10p001
    return "n" + f"{word:.10g}".replace(".", "p")


def write_spectra(env, word, result):
    # Phase noise by source on one grid, for the datasheet plot
    grid = noise.log_grid(F_LOW, F_HIGH, per_decade=40)
    names = list(result["sources"])
    columns = [grid]
    for name in names:
        frequency, psd = result["sources"][name]
        columns.append(noise.single_sideband_dbc(noise.band_average(frequency, psd, grid)))
    path = env["dir"] / f"phase_noise_{word}.csv"
    header = "frequency_hz," + ",".join(f"{name}_dbc_hz" for name in names)
    rows = [",".join(f"{value:.6g}" for value in row) for row in np.array(columns).T]
    path.write_text(f"# {CAVEAT}, N.f = {word}, corner {env['corner']}\n{header}\n" + "\n".join(rows) + "\n")
    log(f"wrote {path.name}")


def jitter(env, runner, arguments):
    started = time.time()
    log(f"corner {env['corner']}, {env['vdd']} V, {env['temp']} C; every figure here is an {CAVEAT}")

    # Compile the logic while the tuning sweep runs
    future_table = runner.pool.submit(oscillator_table, runner)
    vvp = sequences.compile_logic(env["dir"], ROOT)
    points = operating_points(future_table.result())

    # Ring kicks at both words, then the loop's own noise
    cell = ROOT / "benches" / "ring_cell.sp"
    isf_runs = {}
    for word in WORDS:
        linearity = arguments.linearity and word == LINEARITY_WORD
        params, t_supply = isf_params(points[word], linearity)
        name = f"isf_{word}"
        (env["dir"] / name).mkdir(exist_ok=True)
        (env["dir"] / name / "ring_isf_params.sp").write_text(params)
        isf_runs[word] = (runner.submit(name, runner.fill(ROOT / "benches" / "ring_isf.sp", title=f"* {name}", extra=[cell])),
                          linearity, t_supply)
    # Pulsed pump and DAC at each word's pump code with out at its vctrl
    # Each word has a transient of its own, because a step of out within one transient settles over several cycles.
    runs = [(points[word]["vctrl"], [pump_code(word)]) for word in WORDS]
    future_pulsed = runner.pool.submit(pulsed.run_short, runner, "pulsed", runs, log)
    (env["dir"] / "loop_noise").mkdir(exist_ok=True)
    (env["dir"] / "loop_noise" / "loop_noise_params.sp").write_text(loop_noise_params(points))
    future_loop = runner.submit("loop_noise", runner.fill(ROOT / "benches" / "loop_noise.sp", title="* loop_noise"))

    # Ring noise at the frozen points of each word's cycle
    isf = {}
    noise_runs = {}
    for word in WORDS:
        future, linearity, t_supply = isf_runs[word]
        isf[word] = analyse_isf(future.result(), points[word], linearity, t_supply, env["vdd"])
        name = f"ring_noise_{word}"
        (env["dir"] / name).mkdir(exist_ok=True)
        (env["dir"] / name / "ring_noise_params.sp").write_text(ring_noise_params(points[word], isf[word]["snapshot"]))
        noise_runs[word] = runner.submit(name, runner.fill(ROOT / "benches" / "ring_noise.sp", title=f"* {name}", extra=[cell]))
    loop_data = analyse_loop_noise(future_loop.result(), env["temp"])

    # Logic at the gain that the trim reaches with the pulsed charges
    pulsed_fits, pulsed_runs = future_pulsed.result()
    fits = {}
    codes = {}
    for word in WORDS:
        fit = fits[word] = pulsed_fits[pump_code(word)]
        up, down = fit.ratios()
        log(f"N.f = {word}: pulsed pump code {fit.code} with out at {fit.level:.3f} V, up {fit.up * 1e3:.4f} and "
            f"down {fit.down * 1e3:.4f} fC/ps ({up:.3f} and {down:.3f} of (code + 1) x 10 uA), "
            f"DAC {fit.unit * 1e15:.3f} fC a unit, {fit.standing * 1e15:+.3f} fC at code 0, "
            f"{fit.memory * 1e15:+.4f} fC for each code of the cycle before, g = {fit.gain():.4f}")
        codes[word] = logic_sequence(env, word, vvp, fit.trim_code())
    for word, ring_word in SHARED.items():
        fits[word] = fits[ring_word]
        loop_data[word] = loop_data[ring_word]
        codes[word] = logic_sequence(env, word, vvp, fits[word].trim_code())

    # Add up the sources at each word, the near-integer words on their ring word's runs
    rings = {}
    for word in WORDS:
        coefficients, frequency, supply = analyse_ring_noise(noise_runs[word].result(), isf[word])
        rings[word] = {"coefficients": coefficients, "frequency": frequency, "supply": supply}
    results = {}
    for word in codes:
        ring_word = SHARED.get(word, word)
        results[word] = budget(word, points[word], isf[ring_word], rings[ring_word], loop_data, fits[word],
                               pulsed_runs[fits[word].level], *codes[word])
    runner.pool.shutdown()

    # Report
    for word, result in results.items():
        parts = ", ".join(f"{name} {value * 1e12:.2f}" for name, value in result["contributions"].items())
        log(f"N.f = {word} ({result['f_out'] / 1e6:.1f} MHz): {result['total'] * 1e12:.2f} ps rms "
            f"from {F_LOW / 1e3:.0f} kHz to {F_HIGH / 1e6:.0f} MHz ({parts} ps)")
    worst, _ = noise.worst({word: result["total"] for word, result in results.items()})
    for word in dict.fromkeys(list(WORDS) + [worst]):
        write_spectra(env, word, results[word])
    log(f"jitter_ps and each source below come from N.f = {worst} ({results[worst]['f_out'] / 1e6:.2f} MHz), "
        f"the worst word; {CAVEAT}")
    log("left out: the detector and divider's own noise, the reference source's noise, the window's timing noise")
    print(f"jitter_ps = {results[worst]['total'] * 1e12:.3f}")
    for name, value in results[worst]["contributions"].items():
        print(f"jitter_{name}_ps = {value * 1e12:.3f}")
    for word in WORDS:
        print(f"jitter_{int(round(results[word]['f_out'] / 1e6))}mhz_ps = {results[word]['total'] * 1e12:.3f}")
    for word in SHARED:
        print(f"jitter_{word_tag(word)}_ps = {results[word]['total'] * 1e12:.3f}")
        print(f"jitter_quantization_{word_tag(word)}_ps = {results[word]['contributions']['quantization'] * 1e12:.3f}")
    print(f"worst_word = {worst:.10g}")
    for word in WORDS:
        result = results[word]
        fit = fits[word]
        tag = f"n{round(word)}"
        print(f"residual_{tag}_fc = {result['residual'] * 1e15:.3f}")
        print(f"up_slope_{tag}_fc_ps = {fit.up * 1e3:.5f}")
        print(f"down_slope_{tag}_fc_ps = {fit.down * 1e3:.5f}")
        print(f"dac_unit_{tag}_fc = {fit.unit * 1e15:.3f}")
        print(f"standing_{tag}_fc = {fit.standing * 1e15:.3f}")
        print(f"trim_gain_{tag} = {fit.trim_code()}")
    if LINEARITY_WORD in isf and "linearity" in isf[LINEARITY_WORD]:
        print(f"isf_linearity_pct = {100 * isf[LINEARITY_WORD]['linearity']:.2f}")
    runner.report(started)


def main():
    parser = argparse.ArgumentParser(description="Jitter budget at one corner, run through signoff.")
    parser.add_argument("--linearity", action="store_true",
                        help=f"add a copy with kicks of twice the charge at N.f = {LINEARITY_WORD}")
    arguments = parser.parse_args()
    bench.run("model_jitter", lambda env, runner: jitter(env, runner, arguments), parallel=PARALLEL)


if __name__ == "__main__":
    main()
