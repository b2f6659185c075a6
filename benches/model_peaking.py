#!/usr/bin/env python3
# Closed-loop peaking and bandwidth

import sys
import time
from pathlib import Path

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT))

from fnpll import bench, linear, pulsed, tuning  # noqa: E402

F_REF = 50e6
RATIOS = range(10, 17)
# Bands swept: 500 MHz lies in band 3 at ff_cold, 5 at tt and 7 at ss_hot, 800 MHz in band 8, 10 and 11
BANDS = range(2, 13)
BANDWIDTH_RATIO = 13
PUMP_CODES = (9, 15)
PULSED_LEVEL = 0.9


def log(message):
    print(f"model_peaking: {message}", flush=True)



def oscillator_gains(runner):
    # Sweep the bands with the oscillator bench's own deck and read the gain at each N x 50 MHz
    env = runner.env
    deck = bench.fill_deck(env, ROOT / "benches" / "vco.sp", replace={"foreach band": tuning.sweep_line(BANDS)})
    runner.run("tuning", deck)
    table = tuning.read_table(env["dir"] / "tuning.csv", first_band=min(BANDS))
    for ratio in RATIOS:
        tuning.check_sweep(table, ratio * F_REF)
    gains = {}
    for ratio in RATIOS:
        band, vctrl = tuning.choose_band(table, ratio * F_REF)
        gains[ratio] = tuning.gain_at(table, ratio * F_REF)
        log(f"N = {ratio}: band {band}, vctrl {vctrl:.3f} V, gain {gains[ratio] / 1e6:.1f} MHz/V "
            f"({gains[ratio] / (ratio * F_REF):.3f} f per volt)")
    return gains


def pump(runner):
    # Pulse the pump at codes 9 and 15 with out at mid-rail, the short plan of the pulsed pump and DAC deck
    fits, _ = pulsed.run_short(runner, "pulsed", [(PULSED_LEVEL, PUMP_CODES)], log)
    for code, fit in fits.items():
        up, down = fit.ratios()
        log(f"code {code}: {fit.slope * 1e6:.1f} uA ({fit.slope / ((code + 1) * 10e-6):.3f} of (code + 1) x 10 uA), "
            f"up {fit.up * 1e6:.1f} ({up:.3f}), down {fit.down * 1e6:.1f} uA ({down:.3f}), "
            f"charge at zero error {fit.zero * 1e15:+.2f} fC")
    return fits


def main():
    bench.run("model_peaking", run_bench, parallel=2, folders=False, errors=(linear.LinearError,))


def run_bench(env, runner):
    started = time.time()
    log(f"corner {env['corner']}, {env['vdd']} V")

    # The band sweep and the pulsed pump run side by side, the filter's sweep after the first of them
    future_gains = runner.pool.submit(oscillator_gains, runner)
    future_fits = runner.pool.submit(pump, runner)
    future_filter = runner.pool.submit(bench.fitted_filter, runner, log)
    gains = future_gains.result()
    fits = future_fits.result()
    flt = future_filter.result()
    runner.pool.shutdown()

    # Build the loop at each integer ratio with the register table's code N - 1
    loops = {}
    for ratio in RATIOS:
        icp = linear.pump_current_for_code(fits, ratio - 1)
        loops[ratio] = linear.Loop(flt, icp=icp, kvco=gains[ratio], ratio=ratio, f_ref=F_REF)

    # Judge the sampled loop, with the continuous one beside it
    for ratio, loop in loops.items():
        peak, at = linear.peaking_db(loop)
        continuous, _ = linear.continuous_peaking_db(loop)
        log(f"N = {ratio}: Icp {loop.icp * 1e6:.1f} uA, crossover {linear.crossover_hz(loop) / 1e6:.2f} MHz, "
            f"margin {linear.phase_margin_deg(loop):.1f} deg, bandwidth {linear.bandwidth_hz(loop) / 1e6:.2f} MHz, "
            f"peaking {peak:.2f} dB at {at / 1e6:.2f} MHz, continuous with half a period {continuous:.2f} dB")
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
    print(f"kvco_n13_mhz_v = {gains[BANDWIDTH_RATIO] / 1e6:.2f}")
    for code, fit in fits.items():
        print(f"icp_code{code}_ua = {fit.slope * 1e6:.2f}")
        print(f"icp_code{code}_up_ua = {fit.up * 1e6:.2f}")
        print(f"icp_code{code}_down_ua = {fit.down * 1e6:.2f}")
    print(f"r1_kohm = {flt.r1 / 1e3:.4f}")
    print(f"c1_pf = {flt.c1 * 1e12:.3f}")
    print(f"c2_pf = {flt.c2 * 1e12:.4f}")
    print(f"r3_kohm = {flt.r3 / 1e3:.4f}")
    print(f"c3_pf = {flt.c3 * 1e12:.4f}")
    runner.report(started)


if __name__ == "__main__":
    main()
