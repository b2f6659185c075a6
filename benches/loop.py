#!/usr/bin/env python3
# Closed-loop bench

import re
import subprocess
import sys
import time
from concurrent.futures import FIRST_EXCEPTION, ThreadPoolExecutor, wait
from pathlib import Path

import numpy as np

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT))

from fnpll import bench, loopcheck, measure, tuning  # noqa: E402

F_REF = 50e6
T_REF = 1 / F_REF
WORD_START = 15.99
WORD_STEP = 15.97
WORD_TRANSISTOR = 16.0
# Bands swept for the preset: 800 MHz lies in band 8 at ff_cold, 10 at tt and 11 at ss_hot
BANDS = range(6, 14)
REF_LATE = 0.5e-9
TRIM_GAIN = 177
MAX_STEP = 25e-12
RTL = ["mash111.sv", "cancel.sv", "aux_sdm2.sv", "dwa.sv", "datapath.sv", "pll_datapath.sv", "pll_logic_ivl.sv"]

# Start in lock
PRESET_HOLD = 1.5e-9
PRESET_TOLERANCE = 10e-3
GATE_SETTLED = 2e-3
GATE_WINDOW = 10e-9
START_ATTEMPTS = 3
SEEDED_NETS = re.compile(r"v\((p\d|code\d|en\d+|ref_in|ref_drv|clear|rstb|on|off|bias_en|vctrl|div|ib_vco|ib_buf)\)$")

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

# Transistor run
TRANSISTOR_PROBE_REF = 2e-9
TRANSISTOR_PROBE_STOP = 27e-9
TRANSISTOR_CYCLES = 10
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


def transistor_deck(env, band, vctrl, t_ref0, t_release, t_stop):
    values = {"band": band, "vctrl0": f"{vctrl:.4f}", "t_ref0": repr(t_ref0), "t_release": repr(t_release),
              "t_stop": repr(t_stop), "max_step": repr(MAX_STEP)}
    values.update(logic_values(WORD_TRANSISTOR, WORD_TRANSISTOR, 1.0))
    return bench.fill_deck(env, ROOT / "benches" / "loop_transistor.sp", values)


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


def transistor_run(runner, table):
    env = runner.env
    # Ten reference cycles on transistors alone, started in lock at integer N
    vdd = env["vdd"]
    band, vctrl = tuning.choose_band(table, WORD_TRANSISTOR * F_REF)
    log(f"transistor run: band {band}, vctrl {vctrl:.3f} V for {WORD_TRANSISTOR * F_REF / 1e6:.1f} MHz")

    # Find the divider edges and the reference path delay with the detector held clear
    probe = transistor_deck(env, band, vctrl, TRANSISTOR_PROBE_REF, 1.0, TRANSISTOR_PROBE_STOP)
    cpu = run_deck(runner, "transistor_probe", probe, "transistor.txt")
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

    # Compare from the second divider edge on, with the reference 0.5 ns late, and release the
    # detector while both of its inputs are low
    t_ref0 = float(div_edges[1] + REF_LATE - delay - T_REF)
    t_release = t_ref0 + delay + 0.5 * T_REF + 2e-9
    t_stop = t_ref0 + (TRANSISTOR_CYCLES + 1.5) * T_REF

    # Check that the up source's servoed gate has settled by the release
    level, drift = gate_drift(data, "v(xpll.xpump.xcp.vbp)", min(t_release, float(data["time"][-1])))
    log(f"probe: up source gate {level:.4f} V, {drift * 1e3:.1f} mV of drift over the "
        f"{GATE_WINDOW * 1e9:.0f} ns before the release at {t_release * 1e9:.2f} ns")
    if drift > GATE_SETTLED:
        raise RuntimeError(f"the up source's gate moves {drift * 1e3:.1f} mV before the release, "
                           f"more than {GATE_SETTLED * 1e3:.0f} mV")

    cpu += run_deck(runner, "transistor", transistor_deck(env, band, vctrl, t_ref0, t_release, t_stop),
                    "transistor.txt")
    data = measure.read_wrdata(env["dir"] / "transistor.txt")
    check_start(data, WORD_TRANSISTOR, vdd, "v(xpll.vctrl)", vctrl)
    vco_edges = edges_of(data, "v(xpll.outp)", vdd)
    div_edges = edges_of(data, "v(div)", vdd)
    pfd_edges = edges_of(data, "v(xpll.xpump.ref_pfd)", vdd)

    # Log the pump's bias at the release
    level, drift = gate_drift(data, "v(xpll.xpump.xcp.vbp)", t_release)
    sink, sink_drift = gate_drift(data, "v(xpll.xpump.xcp.nref)", t_release)
    log(f"release at {t_release * 1e9:.2f} ns: up source gate {level:.4f} V ({drift * 1e3:.1f} mV of drift "
        f"over {GATE_WINDOW * 1e9:.0f} ns), sink reference {sink:.4f} V ({sink_drift * 1e3:.1f} mV)")

    # Count oscillator cycles in every divider cycle after the release
    counts = loopcheck.cycle_counts(vco_edges, div_edges, t_release)
    count_errors = loopcheck.count_errors(counts, int(WORD_TRANSISTOR), TRANSISTOR_CYCLES)
    log(f"oscillator cycles per divider cycle: {' '.join(str(count) for count in counts)}")

    # Check the sign of the charge that each comparison leaves on the filter's capacitors
    # C3 follows out through R3 and holds part of each pulse's charge while out relaxes into C1,
    # so a sum over C2 and C1 alone drifts between comparisons and can flip a small one's sign.
    netlist = Path(env["netlist"]).read_text(errors="replace")
    c2, c1, c3 = (loopcheck.mim_capacitance(netlist, "filter", node) for node in ("out", "c1top", "vctrl"))
    log(f"filter capacitors from the netlist: C2 {c2 * 1e12:.3f} pF, C1 {c1 * 1e12:.2f} pF, C3 {c3 * 1e12:.3f} pF")
    charge = (c2 * data["v(xpll.xpump.out)"] + c1 * data["v(xpll.xpump.xfilter.c1top)"]
              + c3 * data["v(xpll.vctrl)"])
    compared = div_edges[div_edges > t_release]
    results = loopcheck.correction_signs(pfd_edges, compared, data["time"], charge, t_release, SIGN_THRESHOLD,
                                         span=SIGN_SPAN, lead=delay + SIGN_MARGIN)
    for reference, error, moved in results:
        log(f"comparison at {reference * 1e9:.2f} ns: divider {error * 1e12:+.0f} ps, "
            f"filter charge {moved * 1e15:+.1f} fC")
    if not results:
        raise RuntimeError("no comparison in the transistor run was large enough to show its sign")
    wrong_sign = loopcheck.wrong_signs(results)

    # Power over the last five reference cycles
    t_end = float(data["time"][-1])
    power = measure.mean_power_mw(data["time"], data["i(vip)"], vdd, t_end - 5 * T_REF, t_end)
    return {"count_errors": count_errors, "wrong_sign": wrong_sign, "power": power, "cpu": cpu}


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


def run_both(runner, table):
    # Run the transistor and settling runs side by side, one ngspice each
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = {pool.submit(transistor_run, runner, table): "transistor",
                   pool.submit(settling_run, runner, table): "settling"}
        done, _ = wait(futures, return_when=FIRST_EXCEPTION)
        for future in done:
            if future.exception() is not None:
                runner.stop()
                error = future.exception()
                sys.exit(f"loop: {futures[future]} run failed: {error}")
        return {futures[future]: future.result() for future in futures}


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
    runner = bench.Runner(env, "loop", parallel=2, folders=False, nice=0)
    table, preset_cpu = oscillator_table(runner)

    results = run_both(runner, table)
    transistors, settling = results["transistor"], results["settling"]

    log("lock_ppm comes from the settling run (behavioural oscillator and divider fitted at this corner, "
        "every other block on transistors, logic through d_cosim)")
    for name, error in settling["windows"].items():
        print(f"{name} = {abs(error):.3f}")
    log("power_mw, transistor_count_errors and transistor_wrong_sign come from ten reference cycles "
        "with every analog block on transistors")
    print(f"power_mw = {transistors['power']:.3f}")
    print(f"transistor_count_errors = {transistors['count_errors']}")
    print(f"transistor_wrong_sign = {transistors['wrong_sign']}")
    log(f"CPU: preset {preset_cpu:.0f} s, transistor run {transistors['cpu']:.0f} s, "
        f"settling run {settling['cpu']:.0f} s; {time.time() - wall:.0f} s wall")


if __name__ == "__main__":
    main()
