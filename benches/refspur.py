#!/usr/bin/env python3
# Reference spur bench

import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT))

from fnpll import bench, loopcheck, measure, pulsed, refspur, tuning  # noqa: E402

F_REF = 50e6
T_REF = 1 / F_REF
F_GAIN = 800e6
HARMONICS = 5
# Bands swept for the gain and the lock points: 800 MHz lies in band 8 at ff_cold, 10 at tt and 11 at ss_hot
BANDS = range(6, 14)
PARALLEL = 2
RTL = ["mash111.sv", "cancel.sv", "aux_sdm2.sv", "dwa.sv", "datapath.sv", "pll_datapath.sv"]

# Trim gain of the integer word
# At an integer word the DAC stays at code 0 whatever the gain, so that run keeps the trim's start
# value and does not wait for the pulsed fit, which gives the fractional word its gain.
INTEGER_GAIN = 177

# Words, search blocks and measured cycles
# The divider's phase repeats every 8 cycles at 15.75, so a search block and the record hold
# whole periods and the mean divider edge of a block carries no fractional phase. The units
# match in this bench, so the rotation adds no longer period. The integer word's blocks are
# short, so it takes a second Newton step. A record of 8 cycles in place of 16 saves a quarter
# of the run.
WORDS = {
    "fractional": {"word": 15.75, "block": 8, "blocks": 2, "cycles": 8},
    "integer": {"word": 16.0, "block": 3, "blocks": 3, "cycles": 8},
}

# Run plan in reference cycles
WARM = 1
SETTLE = 1
T_BASE = 2.5e-9
BOUNDARY = 13e-9
REF_BUFFER = 0.1e-9
MAX_STEP = 200e-12
SHIFT_LIMIT = 2.5e-9

# Lock check
# Net charge a cycle left by the search, against about 36 fC for one DAC unit. Its ripple is
# taken out through the filter's transfer, which holds for a charge at the comparison.
CHARGE_LIMIT = 5e-15

# Nets on the pump side's ports in each deck
# The lock deck drives a net of each port's own name. The load deck holds the detector clear,
# the reference low, the pump code at 15 and the units at DAC code 0. The outputs to the logic end
# on nets of their own names, loaded inside the pump side.
PUMP_TIES = {"vss": "0", "bias_en": "bias_en", "pump_en": "on", "iso": "off", "isob": "on", "preset": "off",
             "wen": "wen", "sample": "sample", "clk_ref": "clk_ref", "lock_up": "lock_up", "lock_dn": "lock_dn",
             "lock_win": "lock_win"}

# Tie cells placed with the pump side in both decks
# The bias enable and wen each get their own, as in the analog top. On the tie cell of the unit
# enables, the units' pass gates and pull-downs can hold the net between the rails, with the bias off.
ENABLE_TIES = [
    "Xtie_bias vdd 0 0 vdd vdd bias_en sky130_fd_sc_hd__buf_2",
    "Xtie_wen vdd 0 0 vdd vdd wen sky130_fd_sc_hd__buf_2",
    ".nodeset v(bias_en)={vdd} v(wen)={vdd}",
]
LOCK_NETS = {name: name for name in ["vdd", "ref_in", "clk_div", "vctrl", "ib_vco", "ib_buf", "clear"]
             + [f"code{k}" for k in range(4)] + [f"en{k}" for k in range(32)]}
LOAD_NETS = {"vdd": "vdd", "vctrl": "vctrl", "ib_vco": "ib_vco", "ib_buf": "ib_buf", "ref_in": "off",
             "clk_div": "off", "clear": "on"}
LOAD_NETS.update({f"code{k}": "on" for k in range(4)})
LOAD_NETS.update({f"en{k}": "on" if k < 16 else "off" for k in range(32)})


def log(message):
    print(f"refspur: {message}", flush=True)


def paused(count):
    # Log scan of a run paused by stop conditions count times
    return lambda text: loopcheck.scan_paused_log(text, count)


# Filter load

def load_response(runner):
    # Filter transfer from out to vctrl and the ring's control input against vctrl
    folder = runner.run("load", fill_deck(runner.env, "refspur_load.sp", {}, LOAD_NETS))
    return refspur.read_load(folder / "load.csv", F_REF, HARMONICS)


def load_at(load, vctrl):
    # Interpolate the ring's input and the transfer at each harmonic to the lock voltage
    levels, capacitance, transfer = load
    c_ring = float(np.interp(vctrl, levels, capacitance))
    at_level = np.array([np.interp(vctrl, levels, column.real) + 1j * np.interp(vctrl, levels, column.imag)
                         for column in transfer.T])
    return c_ring, at_level


# Oscillator gain

def oscillator_table(runner):
    # Sweep the bands about 800 MHz at this corner with the oscillator bench's own deck
    deck = bench.fill_deck(runner.env, ROOT / "benches" / "vco.sp", replace={"foreach band": tuning.sweep_line(BANDS)})
    folder = runner.run("tuning", deck)
    table = tuning.read_table(folder / "tuning.csv", first_band=min(BANDS))
    for target in [setting["word"] * F_REF for setting in WORDS.values()] + [F_GAIN]:
        tuning.check_sweep(table, target)
    return table


# Deck

def subckt_ports(path, name):
    """Port names of one subcircuit in a SPICE file, continuation lines joined."""
    header = None
    for raw in Path(path).read_text().splitlines():
        line = raw.split("$")[0].strip()
        if header is not None:
            if line.startswith("+"):
                header += line[1:].split()
                continue
            break
        fields = line.split()
        if len(fields) > 1 and fields[0].lower() == ".subckt" and fields[1].lower() == name:
            header = fields[2:]
    if not header:
        raise RuntimeError(f"{path} has no subcircuit {name}")
    return [port.lower() for port in header]


def pump_instance(connections):
    # Connect the pump side by its port names, so that a port added there is met by name
    ports = subckt_ports(ROOT / "spice" / "pll_analog.sp", "pll_pump")
    unknown = [port for port in ports if port not in connections and port not in PUMP_TIES]
    if unknown:
        raise RuntimeError(f"pll_pump has ports that the bench does not drive: {', '.join(unknown)}")
    nets = [connections.get(port, PUMP_TIES.get(port)) for port in ports]
    lines = ENABLE_TIES + ["Xpump"]
    for net in nets + ["pll_pump"]:
        if len(lines[-1]) + len(net) > 96:
            lines.append("+")
        lines[-1] += f" {net}"
    return lines


def fill_deck(env, deck, values, connections):
    # Fill a deck's parameters on the corner's netlist and place the pump side by its ports
    return bench.fill_deck(env, ROOT / "benches" / deck, values, {"xpump": "\n".join(pump_instance(connections))})


def word_bits(word):
    n_int = int(word)
    return n_int, int(round((word - n_int) * 2 ** 20))


def compile_logic(folder, word, gain):
    # The path stays lower case in the run folder, because ngspice lowers sim_args
    n_int, frac = word_bits(word)
    folder.mkdir(exist_ok=True)
    parameters = [f"-Prefspur_logic.N_INT={n_int}", f"-Prefspur_logic.FRAC={frac}",
                  f"-Prefspur_logic.GAIN={gain}", f"-Prefspur_logic.T_BASE={T_BASE * 1e9:.4f}"]
    sources = [str(ROOT / "benches" / "refspur.sv")] + [str(ROOT / "rtl" / name) for name in RTL]
    subprocess.run(["iverilog", "-g2012", "-s", "refspur_logic", "-o", str(folder / "refspur_logic.vvp")]
                   + parameters + sources, check=True)


def trim_gain(runner, code, vctrl):
    # Gain that the trim settles at, from a short pulsed run of this corner's pump and DAC
    fits, _ = pulsed.run_short(runner, "pulsed", [(vctrl, [code])], log)
    return fits[code].trim_code()


def plan(setting):
    start = WARM + setting["blocks"] * setting["block"] + SETTLE
    t_start = start * T_REF + T_BASE + BOUNDARY
    t_stop = t_start + setting["cycles"] * T_REF + 1e-9
    return t_start, t_stop


def weights(env):
    netlist = Path(env["netlist"]).read_text(errors="replace")
    return {name: loopcheck.mim_capacitance(netlist, "filter", node)
            for name, node in (("c2_weight", "out"), ("c1_weight", "c1top"), ("c3_weight", "vctrl"))}


def deck_for(env, setting, vctrl, c_ring, capacitors):
    n_int, _ = word_bits(setting["word"])
    _, t_stop = plan(setting)
    values = {
        "vctrl0": f"{vctrl:.4f}",
        "c_ring": repr(c_ring),
        "t_base": repr(T_BASE),
        "ref_start": repr(T_REF + T_BASE - 2.5e-9 - REF_BUFFER),
        "t_stop": repr(t_stop),
        "max_step": repr(MAX_STEP),
        "warm": WARM,
        "block": setting["block"],
        "blocks": setting["blocks"],
        "icp_nominal": repr(n_int * 10e-6),
        "shift_limit": repr(SHIFT_LIMIT),
    }
    values.update({name: repr(value) for name, value in capacitors.items()})
    return fill_deck(env, "refspur.sp", values, LOCK_NETS)


# Analysis

def read_search(path, blocks):
    lines = measure.read_whole_text(path).splitlines()
    rows = [line.split() for line in lines[1:] if line.strip()]
    if len(rows) != blocks or any(len(row) != 6 for row in rows):
        raise measure.MeasureError(f"{path}: expected {blocks} search blocks of 6 fields")
    try:
        return [[float(field) for field in row] for row in rows]
    except ValueError:
        raise measure.MeasureError(f"{path}: non-numeric field") from None


def analyse(env, name, setting, folder, kvco, capacitors, transfer):
    word = setting["word"]
    vdd = env["vdd"]
    for block, first, last, shift, offset, charge in read_search(folder / "search.txt", setting["blocks"]):
        log(f"{name}: block {block:.0f} (cycles {first:.0f} to {last:.0f}) divider {offset:+.1f} ps from "
            f"ref_pfd, {charge:+.2f} fC a cycle, reference moved to {shift:+.1f} ps")

    data = measure.read_wrdata(folder / "refspur.txt")
    codes = refspur.read_codes(folder / "refspur_codes.txt")
    t_start, t_end = plan(setting)
    if data["time"][-1] < t_end * (1 - 1e-9):
        raise measure.MeasureError(f"{name}: the record stops at {data['time'][-1] * 1e9:.2f} ns, "
                                   f"before {t_end * 1e9:.2f} ns")
    cycles = setting["cycles"]
    time_axis = data["time"]

    # Net charge left a cycle over the record
    charge = (capacitors["c2_weight"] * data["v(xpump.out)"]
              + capacitors["c1_weight"] * data["v(xpump.xfilter.c1top)"]
              + capacitors["c3_weight"] * data["v(vctrl)"])
    net = refspur.mean_cycle_charge(time_axis, charge, t_start, cycles, T_REF)

    # Lock phase against ref_pfd, the divider's fractional phase taken out
    t_last = t_start + cycles * T_REF
    ref_edges = measure.rising_edges(time_axis, data["v(xpump.ref_pfd)"], 0.5 * vdd)
    div_edges = measure.rising_edges(time_axis, data["v(clk_div)"], 0.5 * vdd)
    ref_edges = ref_edges[(ref_edges > t_start) & (ref_edges < t_last)]
    div_edges = div_edges[(div_edges > t_start) & (div_edges < t_last)]
    inside = (codes["edge_ns"] * 1e-9 > t_start) & (codes["edge_ns"] * 1e-9 < t_last)
    if not len(ref_edges) == len(div_edges) == np.count_nonzero(inside) == cycles:
        raise measure.MeasureError(f"{name}: {len(ref_edges)} ref_pfd edges, {len(div_edges)} divider edges and "
                                   f"{np.count_nonzero(inside)} logged cycles in the record, not {cycles}")
    t_vco = T_REF / word
    phase = codes["phase"][inside] / refspur.PHASE_ONE * t_vco
    offset = refspur.lock_offset(ref_edges, div_edges, phase)
    units = codes["units"][inside]
    log(f"{name}: N.f = {word}, ratios {codes['ratio'][inside].min():.0f} to {codes['ratio'][inside].max():.0f}, "
        f"units {units.min():.0f} to {units.max():.0f}, divider phase {phase.min() * 1e12:+.0f} to "
        f"{phase.max() * 1e12:+.0f} ps")
    log(f"{name}: divider edge {offset * 1e12:+.1f} ps from ref_pfd at lock, net charge "
        f"{net * 1e15:+.3f} fC a cycle over the {cycles} measured cycles")
    if abs(net) > CHARGE_LIMIT:
        raise RuntimeError(f"{name}: the search left {net * 1e15:+.2f} fC a cycle, more than "
                           f"{CHARGE_LIMIT * 1e15:.0f} fC, so the pump side is not at its lock phase")

    # Ripple at each harmonic, less the part that the net charge left by the search leaves
    # The net charge comes in at the comparisons, once a cycle, and the loop would have driven it
    # to zero, so its ripple is taken out through the filter's transfer at this vctrl.
    measured = refspur.harmonic_phasors(time_axis, data["v(vctrl)"], F_REF, t_start, cycles, HARMONICS)
    delay = float(np.mean(np.mod(ref_edges - t_start, T_REF)))
    residual = refspur.charge_ripple(net, transfer, F_REF, delay)
    amplitudes = np.abs(measured - residual)
    levels = refspur.sideband_dbc(kvco, amplitudes, F_REF)
    for k, (raw, part, amplitude, level) in enumerate(zip(measured, residual, amplitudes, levels), start=1):
        log(f"{name}: harmonic {k} ({k * F_REF / 1e6:.0f} MHz): vctrl ripple {amplitude * 1e6:.3f} uV peak "
            f"({abs(raw) * 1e6:.3f} uV as simulated, {abs(part) * 1e6:.3f} uV of it from the net charge), "
            f"sideband {level:.1f} dBc")
    harmonic, worst = refspur.worst_sideband(levels)
    return {"amplitudes": amplitudes, "levels": levels, "harmonic": harmonic, "worst": worst,
            "offset": offset, "net": net}


def main():
    # The integer word's run shows the DAC's share of the spur; CI leaves it out to save time
    names = ["fractional", "integer"] if "--integer" in sys.argv[1:] else ["fractional"]
    bench.run("refspur", lambda env, runner: run_bench(env, runner, names), parallel=PARALLEL,
              errors=(subprocess.CalledProcessError,))


def run_bench(env, runner, names):
    started = time.time()
    words = {name: WORDS[name] for name in names}
    log(f"corner {env['corner']}, {env['vdd']} V")
    capacitors = weights(env)
    log("filter capacitors from the netlist: " + ", ".join(
        f"{name.split('_')[0].upper()} {value * 1e12:.3f} pF" for name, value in capacitors.items()))

    # Sweep the bands, and meanwhile measure the filter's load
    future_table = runner.pool.submit(oscillator_table, runner)
    future_load = runner.pool.submit(load_response, runner)
    load = future_load.result()
    log("ring control input at 50 MHz: " + ", ".join(
        f"{c * 1e15:.1f} fF at {v:.1f} V" for v, c in zip(load[0], load[1])))
    table = future_table.result()
    kvco = tuning.gain_at(table, F_GAIN)
    log(f"oscillator gain at {F_GAIN / 1e6:.0f} MHz: {kvco / 1e6:.1f} MHz/V")

    # Lock point of each word
    points = {}
    transfers = {}
    for name, setting in words.items():
        band, vctrl = tuning.choose_band(table, setting["word"] * F_REF)
        c_ring, transfers[name] = load_at(load, vctrl)
        points[name] = (vctrl, c_ring)
        log(f"{name}: N.f = {setting['word']}, band {band}, vctrl {vctrl:.3f} V, ring input {c_ring * 1e15:.1f} fF, "
            f"filter transfer {abs(transfers[name][0]):.0f} Ohm at 50 MHz")

    # Fit the trim's gain at the fractional word's pump code and lock voltage, the integer word beside it
    code = int(WORDS["fractional"]["word"]) - 1
    future_gain = runner.pool.submit(trim_gain, runner, code, points["fractional"][0])
    futures = {}
    if "integer" in words:
        compile_logic(env["dir"] / "integer", WORDS["integer"]["word"], INTEGER_GAIN)
        futures["integer"] = runner.submit("integer", deck_for(env, WORDS["integer"], *points["integer"], capacitors),
                                           scan=paused(WORDS["integer"]["blocks"]))
    gain = future_gain.result()
    log(f"fractional: trim gain {gain}/256 (g = {gain / 256:.3f}) from the pulsed fit at pump code {code} "
        f"with out at {points['fractional'][0]:.3f} V")

    # Pump side in lock at the fractional word with that gain
    compile_logic(env["dir"] / "fractional", WORDS["fractional"]["word"], gain)
    futures["fractional"] = runner.submit("fractional",
                                          deck_for(env, WORDS["fractional"], *points["fractional"], capacitors),
                                          scan=paused(WORDS["fractional"]["blocks"]))
    results = {name: analyse(env, name, WORDS[name], future.result(), kvco, capacitors, transfers[name])
               for name, future in futures.items()}
    runner.pool.shutdown()

    # Report
    log(f"spur_dbc is the worst sideband at N.f = {WORDS['fractional']['word']}, with the DAC and the logic's own "
        f"codes (harmonic {results['fractional']['harmonic']})")
    print(f"spur_dbc = {results['fractional']['worst']:.2f}")
    if "integer" in results:
        log(f"spur_integer_dbc is the worst sideband at N.f = {WORDS['integer']['word']}, DAC at code 0 "
            f"(harmonic {results['integer']['harmonic']})")
        print(f"spur_integer_dbc = {results['integer']['worst']:.2f}")
    print(f"kvco_mhz_v = {kvco / 1e6:.2f}")
    print(f"trim_gain = {gain}")
    for name, tag in (("fractional", ""), ("integer", "_integer")):
        if name not in results:
            continue
        for k, amplitude in enumerate(results[name]["amplitudes"], start=1):
            print(f"ripple{tag}_h{k}_uv = {amplitude * 1e6:.4f}")
        print(f"lock_offset{tag}_ps = {results[name]['offset'] * 1e12:.2f}")
    runner.report(started)


if __name__ == "__main__":
    main()
