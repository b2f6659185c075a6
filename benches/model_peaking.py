#!/usr/bin/env python3
# Closed-loop peaking and bandwidth

import sys
import time
from pathlib import Path

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT))

from fnpll import bench, linear, loopfit, pulsed, tuning  # noqa: E402

F_REF = 50e6
RATIOS = range(10, 17)
# Bands swept: 500 MHz lies in band 3 at ff_cold, 5 at tt and 7 at ss_hot, 800 MHz in band 8, 10 and 11
BANDS = range(2, 13)
BANDWIDTH_RATIO = 13


def log(message):
    print(f"model_peaking: {message}", flush=True)



def oscillator_gains(runner):
    # Sweep the bands with the oscillator bench's own deck and read the gain and control voltage at each N x 50 MHz
    env = runner.env
    deck = bench.fill_deck(env, ROOT / "benches" / "vco.sp", replace={"foreach band": tuning.sweep_line(BANDS)})
    runner.run("tuning", deck)
    table = tuning.read_table(env["dir"] / "tuning.csv", first_band=min(BANDS))
    for ratio in RATIOS:
        tuning.check_sweep(table, ratio * F_REF)
    points = {}
    for ratio in RATIOS:
        band, vctrl = tuning.choose_band(table, ratio * F_REF)
        gain = tuning.gain_at(table, ratio * F_REF)
        points[ratio] = (gain, vctrl)
        log(f"N = {ratio}: band {band}, vctrl {vctrl:.3f} V, gain {gain / 1e6:.1f} MHz/V "
            f"({gain / (ratio * F_REF):.3f} f per volt)")
    return points


def divider_latency(runner):
    # The divider's output edge behind the oscillator edge that ends its count, at 650 MHz
    runner.run("divider_latency", runner.fill(ROOT / "benches" / "divider_latency.sp"))
    latency = loopfit.divider_latency(runner.env["dir"] / "divider_latency.txt", runner.env["vdd"])
    log(f"divider latency {latency * 1e12:.0f} ps")
    return latency


def pump(runner):
    """Pulse the pump: the short plan at codes 9 and 15 and slope steps at 11 and 13 with out at 0.9 V,
    slope steps at 9 and 15 with out at 0.5 and 1.3 V, each level an ngspice process of its own."""
    runs = loopfit.peaking_runs()
    texts = {level: f"{level:.4f}" for level, _ in runs}
    log("pulsed: " + "; ".join(f"{len(steps)} reference cycles with out at {texts[level]} V" for level, steps in runs))
    measured = pulsed.run_transients(runner, "pulsed", [(texts[level], steps) for level, steps in runs], log,
                                     separate=True)
    by_level = {level: measured[texts[level]] for level, _ in runs}
    steps_middle = dict(runs)[loopfit.MIDDLE]
    result = pulsed.fit(steps_middle, *by_level[loopfit.MIDDLE], f"pulsed, out {texts[loopfit.MIDDLE]} V", log)
    for level, steps in runs:
        if level != loopfit.MIDDLE:
            pulsed.fit(steps, *by_level[level], f"pulsed, out {texts[level]} V", log, need_dac=False)
    fits = pulsed.code_fits(result, {code: loopfit.MIDDLE for code in result["pump"]})
    for code in loopfit.FULL_CODES:
        fit = fits[code]
        up, down = fit.ratios()
        log(f"code {code}: {fit.slope * 1e6:.1f} uA ({fit.slope / ((code + 1) * 10e-6):.3f} of (code + 1) x 10 uA), "
            f"up {fit.up * 1e6:.1f} ({up:.3f}), down {fit.down * 1e6:.1f} uA ({down:.3f}), "
            f"charge at zero error {fit.zero * 1e15:+.2f} fC")
    table = loopfit.pump_table(runs, by_level, fits)
    for (level, code), slope in sorted(table.slopes.items()):
        log(f"slope steps, out {level:.1f} V, code {code}: {slope * 1e6:.2f} uA")
    delay, delays = loopfit.record_delay(runner.env["dir"] / f"pumpdac_{texts[loopfit.MIDDLE]}.txt",
                                         runner.env["vdd"], steps_middle)
    log(f"charge behind the middle of the error: {delay * 1e12:.0f} ps "
        f"({', '.join(f'{value * 1e12:.0f}' for value in delays)} ps at the 1 ns steps)")
    return fits, table, delay


def main():
    bench.run("model_peaking", run_bench, parallel=6, folders=False, errors=(linear.LinearError,))


def run_bench(env, runner):
    started = time.time()
    log(f"corner {env['corner']}, {env['vdd']} V")

    # The band sweep, the filter's sweep and the divider beside the pulsed pump's three levels
    future_points = runner.pool.submit(oscillator_gains, runner)
    future_filter = runner.pool.submit(bench.fitted_filter, runner, log)
    future_latency = runner.pool.submit(divider_latency, runner)
    fits, table, charge_delay = pump(runner)
    points = future_points.result()
    flt = future_filter.result()
    latency = future_latency.result()
    runner.pool.shutdown()
    delay = charge_delay + latency

    # Build the loop at each integer ratio with the register table's code N - 1 at its own control voltage
    loops = {}
    for ratio in RATIOS:
        gain, vctrl = points[ratio]
        icp = table.current(ratio - 1, vctrl)
        loops[ratio] = linear.Loop(flt, icp=icp, kvco=gain, ratio=ratio, f_ref=F_REF, delay=delay)

    # The loop as fitted before: the line through codes 9 and 15 at 0.9 V and no delay, for the record
    for ratio, loop in loops.items():
        before = loop.scaled(icp=linear.pump_current_for_code({code: fits[code] for code in loopfit.FULL_CODES},
                                                              ratio - 1), delay=0.0)
        log(f"N = {ratio}: line through codes 9 and 15 at 0.9 V, no delay: Icp {before.icp * 1e6:.1f} uA, "
            f"peaking {linear.peaking_db(before)[0]:.3f} dB, bandwidth {linear.bandwidth_hz(before) / 1e6:.3f} MHz")

    # Judge the sampled loop, with the continuous one beside it
    for ratio, loop in loops.items():
        peak, at = linear.peaking_db(loop)
        continuous, _ = linear.continuous_peaking_db(loop)
        log(f"N = {ratio}: Icp {loop.icp * 1e6:.1f} uA at {points[ratio][1]:.3f} V, "
            f"crossover {linear.crossover_hz(loop) / 1e6:.2f} MHz, margin {linear.phase_margin_deg(loop):.1f} deg, "
            f"bandwidth {linear.bandwidth_hz(loop) / 1e6:.2f} MHz, peaking {peak:.2f} dB at {at / 1e6:.2f} MHz, "
            f"continuous with half a period {continuous:.2f} dB")
    worst, index = linear.worst_peaking(list(loops.values()))
    worst_ratio = list(loops)[index]
    continuous_worst = max(linear.continuous_peaking_db(loop)[0] for loop in loops.values())
    middle = loops[BANDWIDTH_RATIO]

    log("every figure below comes from the sampled linear loop with parameters fitted from the "
        "transistor benches of this corner")
    print(f"peaking_db = {worst:.3f}")
    print(f"peaking_ratio = {worst_ratio}")
    print(f"bandwidth_mhz = {linear.bandwidth_hz(middle) / 1e6:.3f}")
    print(f"peaking_continuous_db = {continuous_worst:.3f}")
    print(f"bandwidth_continuous_mhz = {linear.continuous_bandwidth_hz(middle) / 1e6:.3f}")
    print(f"crossover_mhz = {linear.crossover_hz(middle) / 1e6:.3f}")
    print(f"phase_margin_deg = {linear.phase_margin_deg(middle):.2f}")
    print(f"kvco_n13_mhz_v = {points[BANDWIDTH_RATIO][0] / 1e6:.2f}")
    print(f"pump_line_departure_pct = {100 * table.line_departure():.3f}")
    print(f"loop_delay_ps = {delay * 1e12:.1f}")
    print(f"divider_latency_ps = {latency * 1e12:.1f}")
    for code in loopfit.FULL_CODES:
        fit = fits[code]
        print(f"icp_code{code}_ua = {fit.slope * 1e6:.2f}")
        print(f"icp_code{code}_up_ua = {fit.up * 1e6:.2f}")
        print(f"icp_code{code}_down_ua = {fit.down * 1e6:.2f}")
    for level in loopfit.LEVELS:
        name = f"{level:.1f}".replace(".", "p")
        print(f"icp_code15_out{name}_ua = {table.current(15, level) * 1e6:.2f}")
    print(f"r1_kohm = {flt.r1 / 1e3:.4f}")
    print(f"c1_pf = {flt.c1 * 1e12:.3f}")
    print(f"c2_pf = {flt.c2 * 1e12:.4f}")
    print(f"r3_kohm = {flt.r3 / 1e3:.4f}")
    print(f"c3_pf = {flt.c3 * 1e12:.4f}")
    runner.report(started)


if __name__ == "__main__":
    main()
