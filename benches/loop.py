#!/usr/bin/env python3
# Closed-loop bench

import os
import re
import subprocess
import sys
import time
from concurrent.futures import FIRST_EXCEPTION, ThreadPoolExecutor, wait
from pathlib import Path

import numpy as np

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT))

from fnpll import bench, loopcheck, loopfit, measure, pulsed, spur, stepmodel, tuning  # noqa: E402

F_REF = 50e6
T_REF = 1 / F_REF
WORD_START = 15.99
WORD_STEP = 15.97
WORD_TRANSISTOR = 16.0
# Bands swept for the preset: 800 MHz lies in band 8 at ff_cold, 10 at tt and 11 at ss_hot
BANDS = range(6, 14)
REF_LATE = 0.5e-9
TRIM_GAIN = 177
MODEL_BLOCKS = ROOT / "model" / "behavioural.sp"
MAX_STEP = 25e-12
RTL = ["mash111.sv", "cancel.sv", "aux_sdm2.sv", "dwa.sv", "datapath.sv", "pll_datapath.sv", "pll_logic_ivl.sv"]

# Start in lock
PRESET_HOLD = 1.5e-9
PRESET_TOLERANCE = 10e-3
GATE_SETTLED = 2e-3
GATE_WINDOW = 10e-9
START_ATTEMPTS = 3
SEEDED_NETS = re.compile(r"v\((p\d|code\d|en\d+|ref_in|ref_drv|clear|rstb|on|off|bias_en|vctrl|div|ib_vco|ib_buf|clk_ref|lock_up|lock_dn|lock_win)\)$")

# Settling run
SETTLE_ALIGN_AFTER = 140e-9
SETTLE_PROBE_REF = 100e-9
SETTLE_PROBE_STOP = 200e-9
SETTLE_STEP_CYCLES = 55
SETTLE_AFTER_STEP = 1.9e-6
SETTLE_MAX_STEP = 1e-9
LOCK_WINDOW = 1e-6
# Windows ending this long before the stop, printed beside lock_ppm so that a slow tail shows
TAIL_ENDS = {"lock_ppm": 0.0, "lock_ppm_end_less_0p2us": 0.2e-6, "lock_ppm_end_less_0p1us": 0.1e-6}

# Transistor runs: the phase step at integer N, which also gives the count, sign and power figures,
# and the frequency step across an integer, both started in lock after one shared probe
TRANSISTOR_PROBE_REF = 2e-9
TRANSISTOR_PROBE_STOP = 27e-9
PHASE_CYCLES = 20
STEP_WORD = 15.96
STEP_CYCLES = 24
# The word changes half a reference period after the source edge of the first comparison's reference
STEP_AT = 1.5
# Oscillator edges of the probe from which its free-running frequency is fitted
FREE_FROM = 8e-9
# The ring alone from the same start, for its drift: over the longest run, 25 ps steps as in the loop
RING_STOP = 600e-9
RING_STEP = 25e-12
DRIFT_FIT_PPM = 50
# The frequency step on transistors runs only when asked (make frequency-step): each of its
# fractional cycles costs about 140 s of CPU at tt on a quiet machine, three times an integer cycle,
# which CI's time does not hold at three corners (doc/notes/loop-frequency-step-cost.md)
FREQUENCY_STEP = os.environ.get("LOOP_FREQUENCY_STEP") == "1"
# Pre-roll of the frequency step's run: clock pulses into the logic alone after its reset (2 ns) and
# before the divider's first edge (3.8 to 4.2 ns), 24 or 25 at 60 ps against the 8 that fill the ratio's
# pipeline and the 17 after which the cancellation's channel factor for the starting word is ready
ROLL = (2.15e-9, 3.6e-9)
SIGN_THRESHOLD = 50e-12
SIGN_MARGIN = 0.5e-9
SIGN_SPAN = 12e-9


def log(message):
    print(f"loop: {message}", flush=True)



def compile_logic(env):
    # Compile the logic for d_cosim; the path stays lower case in the run folder
    target = env["dir"] / "pll_logic.vvp"
    sources = [str(ROOT / "rtl" / name) for name in RTL]
    subprocess.run(["iverilog", "-g2012", "-s", "pll_logic_ivl", "-o", str(target)] + sources, check=True)
    return target.name


def oscillator_table(runner):
    # Sweep the bands about 800 MHz at this corner with the oscillator bench's own deck
    deck = bench.fill_deck(runner.env, ROOT / "benches" / "vco.sp", replace={"foreach band": tuning.sweep_line(BANDS)},
                           title="* oscillator preset")
    run_deck(runner, "preset", deck)
    table = tuning.read_table(runner.env["dir"] / "tuning.csv", first_band=min(BANDS))
    for word in (WORD_TRANSISTOR, WORD_START, WORD_STEP):
        tuning.check_sweep(table, word * F_REF)
    return table, runner.cpu["preset"]


def word_bits(word):
    n_int = int(word)
    frac = int(round((word - n_int) * 2 ** 20))
    return n_int, frac


def logic_values(word_before, word_after, t_step):
    n_before, frac_before = word_bits(word_before)
    n_after, frac_after = word_bits(word_after)
    return {"n_before": n_before, "frac_before": frac_before, "n_after": n_after, "frac_after": frac_after,
            "t_step": repr(t_step), "gain": TRIM_GAIN, "t_hold": repr(PRESET_HOLD)}


def transistor_deck(env, band, vctrl, t_ref0, t_release, t_stop, word_after=WORD_TRANSISTOR, t_step=1.0,
                    output="transistor.txt", roll=None):
    values = {"band": band, "vctrl0": f"{vctrl:.4f}", "t_ref0": repr(t_ref0), "t_release": repr(t_release),
              "t_stop": repr(t_stop), "max_step": repr(MAX_STEP)}
    if roll is not None:
        values.update({"roll_from": repr(roll[0]), "roll_until": repr(roll[1])})
    values.update(logic_values(WORD_TRANSISTOR, word_after, t_step))
    text = bench.fill_deck(env, ROOT / "benches" / "loop_transistor.sp", values)
    # Runs side by side in one folder write records of their own
    if text.count("wrdata transistor.txt ") != 1:
        raise RuntimeError("loop_transistor.sp must write its record with one 'wrdata transistor.txt' line")
    return text.replace("wrdata transistor.txt ", f"wrdata {output} ")


def settling_deck(env, band, vctrl, curve, t_ref0, t_release, t_step, t_stop, op_only=False):
    values = {"band": band, "vctrl0": f"{vctrl:.4f}", "t_ref0": repr(t_ref0), "t_release": repr(t_release),
              "t_stop": repr(t_stop), "max_step": repr(MAX_STEP), "settle_max_step": repr(SETTLE_MAX_STEP),
              "op_only": int(op_only)}
    values.update(logic_values(WORD_START, WORD_STEP, t_step))

    # Oscillator from the band's measured curve
    controls = " ".join(f"{value:.4f}" for value in curve["vctrl"])
    frequencies = " ".join(f"{value:.6e}" for value in curve["f_hz"])
    ring = (f".model ring_model d_osc(cntl_array=[{controls}] freq_array=[{frequencies}] duty_cycle=0.5 "
            "init_phase=0 rise_delay=1p fall_delay=1p)")
    return bench.fill_deck(env, ROOT / "benches" / "loop_settling.sp", values, {"ring_model": ring})


def run_deck(runner, name, text, output=None, early_check=None):
    # Run a filled deck and keep its waveforms under the run's own name; return its CPU time
    # With bypass the operating point is sometimes false, so a false start is run again.
    before = runner.cpu.get(name, 0.0)
    for attempt in range(1, START_ATTEMPTS + 1):
        try:
            runner.run(name, text, early_check=early_check)
            break
        except bench.FalseStart as error:
            log(f"{error}; attempt {attempt} of {START_ATTEMPTS}")
            if attempt == START_ATTEMPTS:
                raise
    if output:
        (runner.env["dir"] / output).rename(runner.env["dir"] / f"{name}.txt")
    return runner.cpu[name] - before


def first_point(env, source):
    # Read the first point of an all-vector wrdata file as node voltages
    lines = measure.read_whole_text(env["dir"] / source).splitlines()
    if len(lines) < 2:
        raise RuntimeError(f"{source} holds no data row")
    names, values = lines[0].split(), lines[1].split()
    if len(names) != len(values) or not names or names[0].lower() != "time":
        raise RuntimeError(f"{source}: header and first row do not match")
    point = {f"v({name.lower()})": np.array([float(value)])
             for name, value in zip(names[1:], values[1:]) if "#" not in name and name.lower() != "time"}
    if not point:
        raise RuntimeError(f"{source} holds no node voltage")
    return point


def write_nodesets(env, point, target):
    # Seed the blocks' own nodes and the kit buffers' outputs. A net driven only by a source or
    # an XSPICE input has no matrix element for a nodeset, which KLU cannot add.
    lines = ["* operating point found without bypass"]
    lines += [f".nodeset {name}={value[0]:.6g}" for name, value in point.items()
              if "." in name or SEEDED_NETS.match(name)]
    (env["dir"] / target).write_text("\n".join(lines) + "\n")
    return len(lines) - 1


def edges_of(data, name, vdd):
    return measure.rising_edges(data["time"], data[name], 0.5 * vdd)


def check_start(data, word, vdd, node, vctrl):
    # Check that the operating point has the logic's reset values, the reference low and vctrl preset
    n_int = int(word)
    expected = {f"v(p{k})": (n_int >> k) & 1 for k in range(5)}
    expected.update({f"v(code{k})": ((n_int - 1) >> k) & 1 for k in range(4)})
    expected.update({"v(en0)": 1, "v(en16)": 0, "v(ref_in)": 0})
    wrong = [f"{name} {data[name][0]:.3f} V" for name, level in expected.items()
             if abs(data[name][0] - level * vdd) > 0.1 * vdd]
    if abs(data[node][0] - vctrl) > PRESET_TOLERANCE:
        wrong.append(f"{node} {data[node][0]:.3f} V against {vctrl:.3f} V preset")
    if wrong:
        raise RuntimeError(f"false operating point: {', '.join(wrong)}")


def gate_drift(data, name, t_end):
    # Spread of a bias node over the window before t_end
    times = data["time"]
    inside = (times >= t_end - GATE_WINDOW) & (times <= t_end)
    if np.count_nonzero(inside) < 2:
        raise measure.MeasureError(f"{name} has fewer than two points before {t_end * 1e9:.1f} ns")
    values = data[name][inside]
    return float(np.interp(t_end, times, data[name])), float(values.max() - values.min())


def transistor_probe(runner, table):
    """The shared start of both transistor runs: band, preset, divider edges, reference path delay and
    the oscillator's free-running frequency at the preset."""
    env = runner.env
    vdd = env["vdd"]
    band, vctrl = tuning.choose_band(table, WORD_TRANSISTOR * F_REF)
    log(f"transistor runs: band {band}, vctrl {vctrl:.3f} V for {WORD_TRANSISTOR * F_REF / 1e6:.1f} MHz")

    # Find the divider edges and the reference path delay with the detector held clear
    probe = transistor_deck(env, band, vctrl, TRANSISTOR_PROBE_REF, 1.0, TRANSISTOR_PROBE_STOP,
                            output="transistor_probe.txt")
    cpu = run_deck(runner, "transistor_probe", probe)
    data = measure.read_wrdata(env["dir"] / "transistor_probe.txt")
    check_start(data, WORD_TRANSISTOR, vdd, "v(xpll.vctrl)", vctrl)
    div_edges = edges_of(data, "v(div)", vdd)
    pfd_edges = edges_of(data, "v(xpll.xpump.ref_pfd)", vdd)
    pfd_edges = pfd_edges[pfd_edges > TRANSISTOR_PROBE_REF + T_REF]
    if len(div_edges) < 2 or len(pfd_edges) < 1:
        raise RuntimeError("the transistor probe shows too few divider or ref_pfd edges")
    delay = float(pfd_edges[0] - TRANSISTOR_PROBE_REF - T_REF)
    log(f"divider edges {div_edges[0] * 1e9:.3f} and {div_edges[1] * 1e9:.3f} ns, "
        f"reference to ref_pfd {delay * 1e9:.3f} ns")

    # The free-running frequency at the preset, which the model's run starts from
    osc = edges_of(data, "v(xpll.outp)", vdd)
    osc = osc[osc > FREE_FROM]
    if len(osc) < 10:
        raise RuntimeError(f"the transistor probe shows {len(osc)} oscillator edges after {FREE_FROM * 1e9:.0f} ns")
    f_free = (len(osc) - 1) / float(osc[-1] - osc[0])
    log(f"free-running at the preset: {f_free / 1e6:.4f} MHz "
        f"({(f_free / (WORD_TRANSISTOR * F_REF) - 1) * 1e6:+.0f} ppm), {len(osc)} edges from {FREE_FROM * 1e9:.0f} ns")

    # Divider latency: from the oscillator edge that ends a count to the divider's edge
    latency = loopfit.latency_from_edges(osc, div_edges, least=1)
    log(f"divider latency from the last counted oscillator edge: {latency * 1e12:.0f} ps")

    # Check that the up source's servoed gate has settled by the release of a run placed on the second edge
    t_release = placement(div_edges, delay, 0.0)[1]
    level, drift = gate_drift(data, "v(xpll.xpump.xcp.vbp)", min(t_release, float(data["time"][-1])))
    log(f"probe: up source gate {level:.4f} V, {drift * 1e3:.1f} mV of drift over the "
        f"{GATE_WINDOW * 1e9:.0f} ns before the release at {t_release * 1e9:.2f} ns")
    if drift > GATE_SETTLED:
        raise RuntimeError(f"the up source's gate moves {drift * 1e3:.1f} mV before the release, "
                           f"more than {GATE_SETTLED * 1e3:.0f} mV")
    return {"band": band, "vctrl": vctrl, "div_edges": div_edges, "delay": delay, "f_free": f_free,
            "latency": latency, "cpu": cpu}


def placement(div_edges, delay, late):
    """Reference start and detector release for a run compared from the second divider edge.

    The reference reaches ref_pfd late by `late` at that edge, and the detector is released while
    both of its inputs are low.
    """
    t_ref0 = float(div_edges[1] + late - delay - T_REF)
    return t_ref0, t_ref0 + delay + 0.5 * T_REF + 2e-9


def transistor_record(runner, name, probe, t_ref0, t_release, t_stop, word_after=WORD_TRANSISTOR, t_step=1.0,
                      roll=None):
    # Run a transistor deck from the probe's state and read its record and edges
    env = runner.env
    vdd = env["vdd"]
    deck = transistor_deck(env, probe["band"], probe["vctrl"], t_ref0, t_release, t_stop, word_after, t_step,
                           output=f"{name}.txt", roll=roll)
    cpu = run_deck(runner, name, deck)
    data = measure.read_wrdata(env["dir"] / f"{name}.txt")
    check_start(data, WORD_TRANSISTOR, vdd, "v(xpll.vctrl)", probe["vctrl"])
    edges = {"osc": edges_of(data, "v(xpll.outp)", vdd), "div": edges_of(data, "v(div)", vdd),
             "ref": edges_of(data, "v(xpll.xpump.ref_pfd)", vdd)}
    return data, edges, cpu


def phase_run(runner, probe):
    """The phase step on transistors: started in lock at integer N with the reference 0.5 ns late."""
    env = runner.env
    t_ref0, t_release = placement(probe["div_edges"], probe["delay"], REF_LATE)
    t_stop = t_ref0 + (PHASE_CYCLES + 1.5) * T_REF
    data, edges, cpu = transistor_record(runner, "transistor", probe, t_ref0, t_release, t_stop)

    # Log the pump's bias at the release
    level, drift = gate_drift(data, "v(xpll.xpump.xcp.vbp)", t_release)
    sink, sink_drift = gate_drift(data, "v(xpll.xpump.xcp.nref)", t_release)
    log(f"release at {t_release * 1e9:.2f} ns: up source gate {level:.4f} V ({drift * 1e3:.1f} mV of drift "
        f"over {GATE_WINDOW * 1e9:.0f} ns), sink reference {sink:.4f} V ({sink_drift * 1e3:.1f} mV)")

    # Count oscillator cycles in every divider cycle after the release
    counts = loopcheck.cycle_counts(edges["osc"], edges["div"], t_release)
    count_errors = loopcheck.count_errors(counts, int(WORD_TRANSISTOR), PHASE_CYCLES)
    log(f"oscillator cycles per divider cycle: {' '.join(str(count) for count in counts)}")

    # Check the sign of the charge that each comparison leaves on the filter's capacitors
    # C3 follows out through R3 and holds part of each pulse's charge while out relaxes into C1,
    # so a sum over C2 and C1 alone drifts between comparisons and can flip a small one's sign.
    netlist = Path(env["netlist"]).read_text(errors="replace")
    c2, c1, c3 = (loopcheck.mim_capacitance(netlist, "filter", node) for node in ("out", "c1top", "vctrl"))
    log(f"filter capacitors from the netlist: C2 {c2 * 1e12:.3f} pF, C1 {c1 * 1e12:.2f} pF, C3 {c3 * 1e12:.3f} pF")
    charge = (c2 * data["v(xpll.xpump.out)"] + c1 * data["v(xpll.xpump.xfilter.c1top)"]
              + c3 * data["v(xpll.vctrl)"])
    compared = edges["div"][edges["div"] > t_release]
    results = loopcheck.correction_signs(edges["ref"], compared, data["time"], charge, t_release, SIGN_THRESHOLD,
                                         span=SIGN_SPAN, lead=probe["delay"] + SIGN_MARGIN)
    for reference, error, moved in results:
        log(f"comparison at {reference * 1e9:.2f} ns: divider {error * 1e12:+.0f} ps, "
            f"filter charge {moved * 1e15:+.1f} fC")
    if not results:
        raise RuntimeError("no comparison in the transistor run was large enough to show its sign")
    wrong_sign = loopcheck.wrong_signs(results)

    # Power over the last five reference cycles
    t_end = float(data["time"][-1])
    power = measure.mean_power_mw(data["time"], data["i(vip)"], env["vdd"], t_end - 5 * T_REF, t_end)
    return {"count_errors": count_errors, "wrong_sign": wrong_sign, "power": power, "cpu": cpu,
            "edges": edges, "t_release": t_release}


def step_run(runner, probe):
    """The frequency step on transistors: started in lock at integer N, the word stepped across it."""
    t_ref0, t_release = placement(probe["div_edges"], probe["delay"], 0.0)
    t_step = t_ref0 + STEP_AT * T_REF
    t_stop = t_ref0 + (STEP_AT + STEP_CYCLES + 1) * T_REF
    if probe["div_edges"][0] < ROLL[1] + 0.2e-9:
        raise RuntimeError(f"the divider's first edge at {probe['div_edges'][0] * 1e9:.3f} ns comes before the "
                           f"pre-roll has ended")
    data, edges, cpu = transistor_record(runner, "transistor_step", probe, t_ref0, t_release, t_stop,
                                         STEP_WORD, t_step, ROLL)

    # Divider counts against the ratio that the logic presented at the edge that began each cycle
    counts = loopcheck.cycle_counts(edges["osc"], edges["div"], t_release)
    ratios = presented_ratios(data, edges["div"], t_release, runner.env["vdd"])
    wrong = sum(1 for count, ratio in zip(counts, ratios) if count != ratio)
    log(f"step run: oscillator cycles per divider cycle {' '.join(str(count) for count in counts)}, "
        f"ratios presented {' '.join(str(ratio) for ratio in ratios[:len(counts)])}")
    return {"cpu": cpu, "edges": edges, "t_release": t_release, "t_step": t_step, "count_errors": wrong}


def presented_ratios(data, div_edges, t_from, vdd):
    """The ratio on p0 to p4 just before each divider edge after t_from, which the divider loads at that edge."""
    times = data["time"]
    ratios = []
    for edge in div_edges[div_edges > t_from]:
        at = edge - 0.2e-9
        bits = [np.interp(at, times, data[f"v(p{k})"]) > 0.5 * vdd for k in range(5)]
        ratios.append(sum(int(bit) << k for k, bit in enumerate(bits)))
    return ratios


def tail_windows(edges, t_stop, cycles_per_edge=16):
    """Fitted frequency error in ppm against the stepped word over each 1 us window of TAIL_ENDS."""
    edges = np.asarray(edges, dtype=float)
    if len(edges) < 2:
        raise measure.MeasureError(f"{len(edges)} divided edges, too few for the lock windows")
    spacing = float(np.median(np.diff(edges)))
    figures = {}
    for name, before in TAIL_ENDS.items():
        end = t_stop - before
        start = end - LOCK_WINDOW

        # Refuse a window that the edges do not cover, which would be fitted over a shorter span
        inside = edges[(edges >= start) & (edges <= end)]
        bounds = np.concatenate([[start], inside, [end]])
        if len(inside) < 3 or np.max(np.diff(bounds)) > 2 * spacing:
            raise measure.MeasureError(f"the divided edges do not cover {start * 1e6:.3f} to {end * 1e6:.3f} us")
        figures[name] = measure.fitted_frequency_error_ppm(edges, WORD_STEP * F_REF, start, end,
                                                           cycles_per_edge=cycles_per_edge)
    return figures


def settling_run(runner, table):
    env = runner.env
    # Phase step and word step with the behavioural oscillator and divider
    vdd = env["vdd"]
    band, vctrl = tuning.choose_band(table, WORD_START * F_REF)
    curve = table[band]
    log(f"settling run: band {band}, vctrl {vctrl:.3f} V for {WORD_START * F_REF / 1e6:.1f} MHz")

    # Seed the operating point from a run without bypass
    # With bypass, gmin stepping has stopped on a point with every kit buffer at mid-rail.
    (env["dir"] / "settling_nodeset.sp").write_text("* no seed yet\n")
    seed = settling_deck(env, band, vctrl, curve, SETTLE_PROBE_REF, 1.0, 1.0, SETTLE_PROBE_STOP, op_only=True)
    cpu = run_deck(runner, "settling_op", seed, "settling_op.txt")
    point = first_point(env, "settling_op.txt")
    check_start(point, WORD_START, vdd, "v(vctrl)", vctrl)
    count = write_nodesets(env, point, "settling_nodeset.sp")
    log(f"settling run: {count} nodesets from the operating point without bypass")

    # Find a divider edge after the logic's start-up and the reference path delay, detector held clear
    probe = settling_deck(env, band, vctrl, curve, SETTLE_PROBE_REF, 1.0, 1.0, SETTLE_PROBE_STOP)
    start = lambda point: check_start(point, WORD_START, vdd, "v(vctrl)", vctrl)  # noqa: E731
    cpu += run_deck(runner, "settling_probe", probe, "settling.txt", start)
    data = measure.read_wrdata(env["dir"] / "settling_probe.txt")
    check_start(data, WORD_START, vdd, "v(vctrl)", vctrl)
    div_edges = edges_of(data, "v(div)", vdd)
    later = div_edges[div_edges > SETTLE_ALIGN_AFTER]
    pfd_edges = edges_of(data, "v(xpump.ref_pfd)", vdd)
    pfd_edges = pfd_edges[pfd_edges > SETTLE_PROBE_REF + T_REF]
    if len(later) < 1 or len(pfd_edges) < 1:
        raise RuntimeError("the settling probe shows no divider edge to align to or no ref_pfd edge")
    delay = float(pfd_edges[0] - SETTLE_PROBE_REF - T_REF)
    log(f"settling probe: reference to ref_pfd {delay * 1e9:.3f} ns")

    # The detector is released while both inputs are low; the next ref_pfd edge comes 0.5 ns late
    t_ref0 = float(later[0] + REF_LATE - delay - T_REF)
    t_release = t_ref0 + delay + 0.5 * T_REF + 2e-9
    t_step = t_ref0 + (SETTLE_STEP_CYCLES + 0.5) * T_REF
    t_stop = t_step + SETTLE_AFTER_STEP
    log(f"aligned to the divider edge at {later[0] * 1e9:.3f} ns, word step at {t_step * 1e6:.3f} us")
    cpu += run_deck(runner, "settling", settling_deck(env, band, vctrl, curve, t_ref0, t_release, t_step, t_stop),
                    "settling.txt", start)

    # Mean frequency over the last microsecond and the two earlier windows from the divided-by-16 oscillator
    data = measure.read_wrdata(env["dir"] / "settling.txt")
    check_start(data, WORD_START, vdd, "v(vctrl)", vctrl)
    edges = edges_of(data, "v(vco16)", vdd)
    windows = tail_windows(edges, t_stop)
    log("settling run: fitted error over 1 us ending at the stop, 0.1 us and 0.2 us before it: "
        f"{windows['lock_ppm']:+.3f}, {windows['lock_ppm_end_less_0p1us']:+.3f} and "
        f"{windows['lock_ppm_end_less_0p2us']:+.3f} ppm")
    return {"windows": windows, "cpu": cpu}


def ring_start(runner, table):
    """The ring alone from the loop's start (enabled at 1 ns) at the preset, through the oscillator
    bench's circuit, for the free-running drift that the transistor runs carry from their start."""
    band, vctrl = tuning.choose_band(table, WORD_TRANSISTOR * F_REF)
    circuit, found, _ = runner.fill(ROOT / "benches" / "vco.sp", title="* ring alone from the loop's start").partition(
        ".control")
    if not found:
        raise RuntimeError("vco.sp has no control block")
    vdd = runner.env["vdd"]
    bits = [f"alter vband{k} dc = {vdd * ((band >> k) & 1):.4f}" for k in range(4)]
    control = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=12"] + bits + [
        f"alter @vctrl[pwl] = [ 0 {vctrl:.4f} 1 {vctrl:.4f} ]",
        f"tran {RING_STEP:.3g} {RING_STOP:.4g} 0 {RING_STEP:.3g}", "wrdata ring_start.txt v(outp)", ".endc", ".end"]
    runner.run("ring_start", circuit + "\n".join(control) + "\n")
    data = measure.read_wrdata(runner.env["dir"] / "ring_start.txt", ["v(outp)"])
    edges = measure.rising_edges(data["time"], data["v(outp)"], 0.5 * vdd)
    times, frequencies = stepmodel.free_running(edges, FREE_FROM + 0.5 * stepmodel.DRIFT_WINDOW,
                                                RING_STOP - stepmodel.DRIFT_WINDOW)
    log("ring alone from the loop's start, free-running (MHz) every 50 ns from "
        f"{times[0] * 1e9:.0f} ns: " + " ".join(f"{value / 1e6:.3f}" for value in frequencies[::5]))
    return {"times": times, "frequencies": frequencies, "edges": edges, "cpu": runner.cpu["ring_start"]}


def model_fit(runner, table):
    """Pump, DAC and filter of the model, fitted at this corner: the pulsed pump at the two codes of the
    frequency step with out at the preset, and the filter's AC sweep."""
    _, vctrl = tuning.choose_band(table, WORD_TRANSISTOR * F_REF)
    codes = (int(WORD_TRANSISTOR) - 1, int(STEP_WORD) - 1)
    level = round(vctrl, 3)
    fits, _ = pulsed.run_short(runner, "pulsed", [(level, codes)], log)
    delay, delays = loopfit.record_delay(runner.env["dir"] / f"pumpdac_{level:.4f}.txt", runner.env["vdd"],
                                         pulsed.short_plan(codes))
    log(f"charge behind the middle of the error: {delay * 1e12:.0f} ps "
        f"({', '.join(f'{value * 1e12:.0f}' for value in delays)} ps at the 1 ns steps)")
    flt = bench.fitted_filter(runner, log)
    return {"fits": fits, "filter": flt, "delay": delay, "cpu": runner.cpu["pulsed"] + runner.cpu["filter_ac"]}


def model_runs(model_runner, table, probe, fit, ring):
    """The ngspice model through both steps, fitted at this corner and started as the transistors were."""
    fits = fit["fits"]
    high, low = fits[int(WORD_TRANSISTOR) - 1], fits[int(STEP_WORD) - 1]
    kvco = tuning.gain_at(table, WORD_TRANSISTOR * F_REF)
    switch = 1 / spur.subckt_defaults(MODEL_BLOCKS, "filter")["gon"]

    # The ring's frequency at the first comparison: the probe's, moved by the ring's own drift since the probe
    first = float(probe["div_edges"][1])
    times, frequencies = ring["times"], ring["frequencies"]
    edges = ring["edges"]
    window = edges[(edges > FREE_FROM) & (edges < TRANSISTOR_PROBE_STOP)]
    at_probe = (len(window) - 1) / float(window[-1] - window[0])
    f_first = probe["f_free"] + float(np.interp(first, times, frequencies)) - at_probe
    drift = stepmodel.drift_fit(stepmodel.drift_points(times, frequencies, first, kvco))
    ppm = kvco / (WORD_TRANSISTOR * F_REF) * 1e6
    log(f"ring drift from the first comparison at {first * 1e9:.2f} ns: "
        f"{(frequencies[-1] - np.interp(first, times, frequencies)) / (WORD_TRANSISTOR * F_REF) * 1e6:+.0f} ppm by "
        f"{times[-1] * 1e9:.0f} ns; law {drift[0] * ppm:+.0f} ppm over {drift[1] * 1e9:.0f} ns and "
        f"{drift[2] * ppm:+.0f} ppm over {drift[3] * 1e9:.0f} ns, {drift[4] * ppm:.0f} ppm rms off its points")
    if drift[4] * ppm > DRIFT_FIT_PPM:
        raise RuntimeError(f"the ring's drift law misses its points by {drift[4] * ppm:.0f} ppm rms")
    values, extra = stepmodel.model_values(high, low, fit["filter"], f_first, kvco, probe["vctrl"], TRIM_GAIN, switch)
    log(f"model: {f_first / 1e6:.4f} MHz at {probe['vctrl']:.4f} V, {kvco / 1e6:.2f} MHz/V, pump "
        f"{values['ipump'] * 1e6:.3f} uA a code with code offset {extra['code_offset']:+.3f}, up {values['up_scale']:.4f} "
        f"and down {values['dn_scale']:.4f}, {extra['qzero'] * 1e15:+.2f} fC at zero error, divider latency "
        f"{probe['latency'] * 1e12:.0f} ps, charge delay {fit['delay'] * 1e12:.0f} ps")
    latency = {"divider": probe["latency"], "detector": fit["delay"]}
    with ThreadPoolExecutor(max_workers=2) as pool:
        phase = pool.submit(stepmodel.run_model, model_runner, "model_phase", values, extra, latency,
                            WORD_TRANSISTOR, WORD_TRANSISTOR, REF_LATE, None, PHASE_CYCLES + 1, log, drift)
        step = pool.submit(stepmodel.run_model, model_runner, "model_step", values, extra, latency,
                           WORD_TRANSISTOR, STEP_WORD, 0.0, STEP_AT - 1, STEP_CYCLES + 2, log,
                           drift) if FREQUENCY_STEP else None
        return {"phase": phase.result(), "step": step.result() if step else None, "cpu": model_runner.total()}


def compare_steps(folder, transistors, step, model):
    """The largest difference of each response, model against transistors, in percent of the transistors' peak."""
    f_start = WORD_TRANSISTOR * F_REF
    _, phase_tr = stepmodel.comparisons(transistors["edges"]["ref"], transistors["edges"]["div"],
                                        transistors["t_release"], PHASE_CYCLES)
    _, phase_model = stepmodel.comparisons(model["phase"]["ref_pfd"], model["phase"]["div"],
                                           model["phase"]["release"], PHASE_CYCLES)
    lines = ["# written by benches/loop.py: per-cycle responses of the transistors and the model",
             "kind,cycle,transistors,model"]
    lines += [f"phase_ps,{k},{a * 1e12:.3f},{b * 1e12:.3f}" for k, (a, b) in enumerate(zip(phase_tr, phase_model))]
    log("phase step, divider less reference at each comparison (ps), transistors / model: "
        + " ".join(f"{a * 1e12:.0f}/{b * 1e12:.0f}" for a, b in zip(phase_tr, phase_model)))
    result = {"phase_pct": stepmodel.difference_pct(phase_model, phase_tr),
              "phase_peak": float(np.max(np.abs(phase_tr)))}
    if step is not None:
        compared_tr, _ = stepmodel.comparisons(step["edges"]["ref"], step["edges"]["div"], step["t_release"],
                                               STEP_CYCLES + 1)
        compared_model, _ = stepmodel.comparisons(model["step"]["ref_pfd"], model["step"]["div"],
                                                  model["step"]["release"], STEP_CYCLES + 1)
        frequency_tr = stepmodel.cycle_frequencies(step["edges"]["osc"], compared_tr) - f_start
        frequency_model = stepmodel.cycle_frequencies(model["step"]["outp"], compared_model) - f_start
        lines += [f"frequency_ppm,{k},{a / f_start * 1e6:.2f},{b / f_start * 1e6:.2f}"
                  for k, (a, b) in enumerate(zip(frequency_tr, frequency_model))]
        log("frequency step, mean frequency of each reference cycle less 800 MHz (ppm), transistors / model: "
            + " ".join(f"{a / f_start * 1e6:.0f}/{b / f_start * 1e6:.0f}"
                       for a, b in zip(frequency_tr, frequency_model)))
        result.update({"frequency_pct": stepmodel.difference_pct(frequency_model, frequency_tr),
                       "frequency_peak": float(np.max(np.abs(frequency_tr)))})
    (folder / "step_responses.csv").write_text("\n".join(lines) + "\n")
    return result


def run_all(runner, model_runner, table):
    # The probe here, then the transistor, settling, fitting and model runs side by side
    futures = {}
    with ThreadPoolExecutor(max_workers=6) as pool:
        futures[pool.submit(settling_run, runner, table)] = "settling"
        fit = pool.submit(model_fit, runner, table)
        futures[fit] = "fit"
        ring = pool.submit(ring_start, runner, table)
        futures[ring] = "ring"
        try:
            probe = transistor_probe(runner, table)
        except Exception as error:
            runner.stop()
            sys.exit(f"loop: transistor probe failed: {error}")
        futures[pool.submit(phase_run, runner, probe)] = "phase"
        if FREQUENCY_STEP:
            futures[pool.submit(step_run, runner, probe)] = "step"
        futures[pool.submit(lambda: model_runs(model_runner, table, probe, fit.result(), ring.result()))] = "model"
        done, _ = wait(futures, return_when=FIRST_EXCEPTION)
        for future in done:
            if future.exception() is not None:
                runner.stop()
                model_runner.stop()
                sys.exit(f"loop: {futures[future]} run failed: {future.exception()}")
        results = {name: future.result() for future, name in futures.items()}
    results["probe"] = probe
    return results


def main():
    try:
        run_bench()
    except (RuntimeError, measure.MeasureError, tuning.TuningError) as error:
        sys.exit(f"loop: {error}")


def run_bench():
    env = bench.environment("loop")
    log(f"corner {env['corner']}, {env['vdd']} V")
    wall = time.time()
    compile_logic(env)
    # Keep the normal priority, because these runs set the length of a sign-off run
    runner = bench.Runner(env, "loop", parallel=3, folders=False, nice=0)
    table, preset_cpu = oscillator_table(runner)

    model_runner = bench.Runner(env, "loop", parallel=2, folders=True, nice=0)
    results = run_all(runner, model_runner, table)
    transistors, settling, step, fit = results["phase"], results["settling"], results.get("step"), results["fit"]
    compared = compare_steps(env["dir"], transistors, step, results["model"])
    for code, value in fit["fits"].items():
        log(f"pulsed fit, code {code}: up {value.up * 1e6:.2f} uA, down {value.down * 1e6:.2f} uA, "
            f"charge at zero error {value.zero * 1e15:+.2f} fC, unit {value.unit * 1e15:.3f} fC")

    log("lock_ppm comes from the settling run (behavioural oscillator and divider fitted at this corner, "
        "every other block on transistors, logic through d_cosim)")
    for name, error in settling["windows"].items():
        print(f"{name} = {abs(error):.3f}")
    log("power_mw, transistor_count_errors and transistor_wrong_sign come from the phase step's 20 reference "
        "cycles with every analog block on transistors")
    print(f"power_mw = {transistors['power']:.3f}")
    print(f"transistor_count_errors = {transistors['count_errors']}")
    print(f"transistor_wrong_sign = {transistors['wrong_sign']}")
    log("phase_step_error_pct compares the ngspice model (behavioural blocks fitted at this corner, logic through "
        "d_cosim) with the phase step on transistors, cycle by cycle")
    print(f"phase_step_error_pct = {compared['phase_pct']:.3f}")
    print(f"phase_step_peak_ps = {compared['phase_peak'] * 1e12:.2f}")
    if step is None:
        log("frequency step not run: it runs under make frequency-step (LOOP_FREQUENCY_STEP=1), so "
            "frequency_step_error_pct has no figure here")
    else:
        log("frequency_step_error_pct compares the model with the frequency step on transistors, cycle by cycle")
        print(f"step_count_errors = {step['count_errors']}")
        print(f"frequency_step_error_pct = {compared['frequency_pct']:.3f}")
        print(f"frequency_step_peak_ppm = {compared['frequency_peak'] / (WORD_TRANSISTOR * F_REF) * 1e6:.1f}")
    probe = results["probe"]
    step_cpu = f"{step['cpu']:.0f} s" if step is not None else "not run"
    log(f"CPU: preset {preset_cpu:.0f} s, transistor probe {probe['cpu']:.0f} s, phase step run "
        f"{transistors['cpu']:.0f} s, frequency step run {step_cpu}, settling run {settling['cpu']:.0f} s, "
        f"fits {fit['cpu']:.0f} s, ring alone {results['ring']['cpu']:.0f} s, model runs {results['model']['cpu']:.0f} s; "
        f"{time.time() - wall:.0f} s wall")


if __name__ == "__main__":
    main()
