#!/usr/bin/env python3
# Pump table sweep

import argparse
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

# Keep numpy on one thread
# The matrices are 4 x 4, so extra BLAS threads only take cores from other jobs.
for name in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(name, "1")

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT))

from scipy.optimize import brentq  # noqa: E402

from fnpll import linear, measure, tuning  # noqa: E402

F_REF = 50e6
RATIOS = linear.TABLE_RATIOS
CODES = range(9, 16)
PUMP_CODES = (9, 15)
# model_peaking sweeps bands 2 to 12
FIRST_BAND = 2
RESET_TABLE = [ratio - 1 for ratio in RATIOS]
FILTER_ELEMENTS = ("r1", "c1", "c2", "r3", "c3")
FILTER_UNITS = (1e3, 1e-12, 1e-12, 1e3, 1e-12)

# Targets
# The error target leaves 20 % of the 100 ppm for the model's own error against the transistors.
WORD_STEP = 0.02
AFTER = 1e-6
TOLERANCE = 100e-6
PHASE_STEP = 0.5e-9
SPREAD = (0.75, 1.0, 1.25)
PEAKING_LIMIT = 3.0
ERROR_LIMIT = 80e-6
BANDWIDTH_RATIO = 13
BANDWIDTH_CORNER = "tt"
BANDWIDTH_LIMITS = (2.0e6, 3.0e6)
# Sizing rule of the loop filter at N = 13, tt, reset code
BANDWIDTH_TARGET = 2.5e6
SIZING_R1 = (1e3, 20e3)

# Cancellation range
# The logic clips 8 c g dphi to -15 .. +15. The share of clipped cycles is read at a word
# just above each integer, at the reset trim gain and at the highest gain that the delay
# line's window needs over the corners and crossings.
TRIM_GAINS = (177 / 256, 0.78)
CLIP_FRACTION = round(0.02 * 2 ** 20)
CLIP_CYCLES = 20000

# Keep c = (code + 1) / N.f low enough that dphi, which reaches nearly 2 VCO periods,
# is never clipped at the highest trim gain.
CHANNEL_LIMIT = 15 / (2 * 8 * TRIM_GAINS[-1])

# Agreement with the bench's own printed figures
PRINTED_DB = 0.0015
PRINTED_MHZ = 0.0015


def log(message):
    print(f"settling_table: {message}", flush=True)


def fail(message):
    sys.exit(f"settling_table: {message}")


@dataclass(frozen=True)
class PumpCurrent:
    """Charge per second of phase error that the bench fitted at one pump code (A)."""

    current: float


class Run:
    """Fitted blocks of one model_peaking run folder."""

    def __init__(self, folder):
        folder = Path(folder)
        text = measure.read_whole_text(folder / "command.log")
        match = re.search(r"^model_peaking: corner (\S+), ([0-9.]+) V$", text, re.MULTILINE)
        if not match:
            raise linear.LinearError(f"{folder}/command.log names no corner")
        self.folder = folder
        self.corner = match.group(1)
        self.vdd = float(match.group(2))
        self.printed = {name: float(value) for name, value in
                        re.findall(r"^(\w+) = ([-+0-9.eE]+)$", text, re.MULTILINE)}
        for name in ("peaking_db", "bandwidth_mhz"):
            if name not in self.printed:
                raise linear.LinearError(f"{folder}/command.log does not print {name}")

        # Read the oscillator gain at each ratio
        table = tuning.read_table(folder / "tuning.csv", first_band=FIRST_BAND)
        self.gains = {ratio: tuning.gain_at(table, ratio * F_REF) for ratio in RATIOS}

        # Take the pump line through the currents that the bench fitted from its pulsed run
        self.fits = {}
        for code in PUMP_CODES:
            name = f"icp_code{code}_ua"
            if name not in self.printed:
                raise linear.LinearError(f"{folder}/command.log does not print {name}")
            self.fits[code] = PumpCurrent(self.printed[name] * 1e-6)

        # Fit the filter, which the loops use unless a design is moved in
        self.filter, _ = linear.fit_filter(*linear.read_filter_sweep(folder / "filter_ac.txt"))
        self.design = self.filter

    def loop(self, ratio, code, flt=None):
        icp = linear.pump_current_for_code(self.fits, code)
        return linear.Loop(flt or self.design, icp=icp, kvco=self.gains[ratio], ratio=ratio, f_ref=F_REF)

    def move_filter(self, nominal, reference):
        # Move each element of a typical filter by this corner's own fitted ratio to the typical run
        self.design = linear.Filter(*(getattr(nominal, name) * getattr(self.filter, name)
                                      / getattr(reference.filter, name) for name in FILTER_ELEMENTS))


def size_filter(loop_of, zero, ratio, bandwidth, r3, c3):
    """Filter with R1 C1 = zero (s) and C1 / C2 = ratio whose R1 gives loop_of(filter) the bandwidth (Hz)."""
    if not all(0 < value < float("inf") for value in (zero, ratio, bandwidth)):
        raise linear.LinearError(f"zero {zero!r}, ratio {ratio!r} and bandwidth {bandwidth!r} must be positive")

    def design(r1):
        return linear.Filter(r1, zero / r1, zero / r1 / ratio, r3, c3)

    def miss(r1):
        # A loop that does not fall 3 dB below f_ref / 2 is wider than any target
        try:
            return linear.bandwidth_hz(loop_of(design(r1))) - bandwidth
        except linear.LinearError:
            return F_REF - bandwidth

    low, high = SIZING_R1
    if miss(low) * miss(high) > 0:
        raise linear.LinearError(f"no R1 from {low / 1e3:g} to {high / 1e3:g} kOhm gives {bandwidth / 1e6:g} MHz")
    flt = design(brentq(miss, low, high, xtol=0.01))
    if abs(miss(flt.r1)) > 1e-3 * bandwidth:
        raise linear.LinearError(f"R1 {flt.r1 / 1e3:.3f} kOhm misses {bandwidth / 1e6:g} MHz")
    return flt


def check_against_bench(run):
    # Rebuild the reset table's figures and hold them to what the bench printed
    loops = [run.loop(ratio, code, run.filter) for ratio, code in zip(RATIOS, RESET_TABLE)]
    peaking, _ = linear.worst_peaking(loops)
    bandwidth = linear.bandwidth_hz(run.loop(BANDWIDTH_RATIO, BANDWIDTH_RATIO - 1, run.filter)) / 1e6
    log(f"{run.corner}: reset table gives {peaking:.3f} dB and {bandwidth:.3f} MHz, "
        f"the bench printed {run.printed['peaking_db']:.3f} dB and {run.printed['bandwidth_mhz']:.3f} MHz")
    if abs(peaking - run.printed["peaking_db"]) > PRINTED_DB or \
            abs(bandwidth - run.printed["bandwidth_mhz"]) > PRINTED_MHZ:
        fail(f"{run.corner}: the refit does not reproduce the bench's own figures")


def figures_of(run, ratio, code):
    loop = run.loop(ratio, code)
    peaking, _ = linear.peaking_db(loop)
    spread, scale = linear.spread_peaking_db(loop, SPREAD)
    return {
        "icp_ua": loop.icp * 1e6,
        "bandwidth_mhz": linear.bandwidth_hz(loop) / 1e6,
        "peaking_db": peaking,
        "spread_peaking_db": spread,
        "spread_scale": scale,
        "error_ppm": linear.error_after(loop, WORD_STEP, AFTER) * 1e6,
        "settle_us": linear.settling_time(loop, WORD_STEP, TOLERANCE) * 1e6,
        "phase_settle_us": linear.phase_settling_time(loop, PHASE_STEP, TOLERANCE) * 1e6,
    }


def sweep(runs, codes):
    results = {}
    for run in runs:
        for ratio in RATIOS:
            for code in codes:
                values = figures_of(run, ratio, code)
                results[run.corner, ratio, code] = values
                log(f"{run.corner} N = {ratio} code {code:2d}: Icp {values['icp_ua']:6.1f} uA, "
                    f"bandwidth {values['bandwidth_mhz']:.2f} MHz, peaking {values['peaking_db']:.2f} dB "
                    f"({values['spread_peaking_db']:.2f} at x{values['spread_scale']:.2f}), "
                    f"error after 1 us {values['error_ppm']:5.1f} ppm, 100 ppm at {values['settle_us']:.2f} us, "
                    f"phase step at {values['phase_settle_us']:.2f} us")
    return results


def allowed_codes(ratio, channel_limit):
    # Never less current than the reset table, and c within the limit at the integer word
    codes = [code for code in CODES if code >= ratio - 1 and (code + 1) / ratio <= channel_limit]
    return codes or [ratio - 1]


def choose(runs, results, peaking_limit, error_limit, channel_limit):
    # Take the allowed code at each ratio with the least peaking that holds both targets at every corner
    table = []
    for ratio in RATIOS:
        figures = {code: [(results[run.corner, ratio, code]["spread_peaking_db"],
                           results[run.corner, ratio, code]["error_ppm"] * 1e-6) for run in runs]
                   for code in allowed_codes(ratio, channel_limit)}
        code = linear.steadiest_code(figures, peaking_limit, error_limit)
        if code is None:
            # Fall back on the fastest code whose peaking holds
            holding = {code: max(error for _, error in pairs) for code, pairs in figures.items()
                       if max(peaking for peaking, _ in pairs) <= peaking_limit}
            if not holding:
                fail(f"N = {ratio}: no code keeps the peaking within {peaking_limit} dB")
            code = min(holding, key=holding.get)
            log(f"N = {ratio}: no code meets {error_limit * 1e6:.0f} ppm, code {code} comes closest")
        table.append(code)
    return table


def report(runs, results, table):
    # Print the chosen table's figures at every corner and ratio
    print(f"pump_table = {','.join(str(code) for code in table)}")
    print(f"pump_word = {linear.pump_table_word(table):#010x}")
    for run in runs:
        for ratio, code in zip(RATIOS, table):
            values = results[run.corner, ratio, code]
            prefix = f"{run.corner}_n{ratio}"
            for name in ("icp_ua", "bandwidth_mhz", "peaking_db", "spread_peaking_db", "error_ppm",
                         "settle_us", "phase_settle_us"):
                print(f"{prefix}_{name} = {values[name]:.3f}")
        for name in ("peaking_db", "spread_peaking_db", "error_ppm"):
            worst = max(results[run.corner, ratio, code][name] for ratio, code in zip(RATIOS, table))
            print(f"{run.corner}_{name} = {worst:.3f}")
    middle = results[BANDWIDTH_CORNER, BANDWIDTH_RATIO, table[RATIOS.index(BANDWIDTH_RATIO)]]
    print(f"bandwidth_mhz = {middle['bandwidth_mhz']:.3f}")

    # Share of clipped cancellation codes
    # N = 16 holds only the integer word 16.0, which runs without cancellation.
    phase_error = linear.mash_phase_error(CLIP_FRACTION, CLIP_CYCLES)
    for ratio, code in zip(RATIOS, table):
        if ratio == RATIOS[-1]:
            continue
        channel = (code + 1) / (ratio + CLIP_FRACTION / 2 ** 20)
        for gain in TRIM_GAINS:
            share = linear.clip_share(phase_error, 8 * channel * gain)
            print(f"clip_n{ratio}_g{gain:.2f}_pct = {100 * share:.3f}")
        log(f"N = {ratio}: c = {channel:.3f}, clipping begins at |dphi| = "
            f"{15 / (8 * channel * TRIM_GAINS[0]):.2f} (g = {TRIM_GAINS[0]:.2f}) and "
            f"{15 / (8 * channel * TRIM_GAINS[1]):.2f} (g = {TRIM_GAINS[1]:.2f}) VCO periods")


def parse_table(text):
    try:
        codes = [int(field) for field in text.split(",")]
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a list of seven codes") from None
    try:
        linear.pump_table_word(codes)
    except linear.LinearError as error:
        raise argparse.ArgumentTypeError(str(error)) from None
    return codes


def parse_filter(text):
    try:
        values = [float(field) * unit for field, unit in zip(text.split(","), FILTER_UNITS, strict=True)]
        return linear.Filter(*values)
    except (ValueError, linear.LinearError):
        raise argparse.ArgumentTypeError(f"{text!r} is not R1,C1,C2,R3,C3 in kOhm and pF") from None


def parse_shape(text):
    try:
        fields = [float(field) for field in text.split(",")]
        if len(fields) not in (2, 3) or not all(0 < field < 1e6 for field in fields):
            raise ValueError
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not ZERO_NS,C1_OVER_C2[,MHZ]") from None
    zero, ratio = fields[0] * 1e-9, fields[1]
    bandwidth = fields[2] * 1e6 if len(fields) == 3 else BANDWIDTH_TARGET
    return zero, ratio, bandwidth


def main():
    parser = argparse.ArgumentParser(description="Sweep the pump table on fitted model_peaking runs.")
    parser.add_argument("runs", nargs="+", type=Path, help="model_peaking run folders, one a corner")
    parser.add_argument("--table", type=parse_table, help="codes for N = 10 to 16 to judge instead of a search")
    designs = parser.add_mutually_exclusive_group()
    designs.add_argument("--filter", type=parse_filter,
                         help="typical R1,C1,C2,R3,C3 in kOhm and pF, moved to each corner as its fit moves")
    designs.add_argument("--shape", type=parse_shape,
                         help="typical filter with its zero at ZERO_NS and C1/C2, R3 and C3 as fitted at tt and R1 "
                              "for MHZ (2.5 by default) at N = 13 with code 12, moved to each corner as --filter")
    parser.add_argument("--peaking-limit", type=float, default=PEAKING_LIMIT, help="dB, pump spread included")
    parser.add_argument("--channel-limit", type=float, default=CHANNEL_LIMIT,
                        help="largest c = (code + 1) / N that the search may use")
    parser.add_argument("--error-limit", type=float, default=ERROR_LIMIT * 1e6, help="ppm, 1 us after the step")
    arguments = parser.parse_args()

    # Refit every corner
    runs = []
    for folder in arguments.runs:
        try:
            run = Run(folder)
        except (ValueError, OSError) as error:
            fail(f"{folder}: {error}")
        log(f"{run.corner}: {run.folder}, Icp {run.fits[9].current * 1e6:.1f} and "
            f"{run.fits[15].current * 1e6:.1f} uA at codes 9 and 15, R1 {run.filter.r1 / 1e3:.3f} kOhm")
        check_against_bench(run)
        runs.append(run)
    corners = [run.corner for run in runs]
    if len(set(corners)) != len(corners):
        fail(f"corners {corners} repeat")
    if BANDWIDTH_CORNER not in corners:
        fail(f"no {BANDWIDTH_CORNER} run, so the bandwidth cannot be judged")
    reference = runs[corners.index(BANDWIDTH_CORNER)]
    nominal = arguments.filter
    if arguments.shape:
        zero, ratio, bandwidth = arguments.shape
        try:
            nominal = size_filter(lambda flt: reference.loop(BANDWIDTH_RATIO, BANDWIDTH_RATIO - 1, flt), zero, ratio,
                                  bandwidth, reference.filter.r3, reference.filter.c3)
        except linear.LinearError as error:
            fail(str(error))
        log(f"sized for {bandwidth / 1e6:g} MHz at N = {BANDWIDTH_RATIO} {BANDWIDTH_CORNER}: "
            f"--filter {nominal.r1 / 1e3:.4f},{nominal.c1 * 1e12:.3f},{nominal.c2 * 1e12:.4f},"
            f"{nominal.r3 / 1e3:.4f},{nominal.c3 * 1e12:.4f}")
    if nominal is not None:
        for run in runs:
            run.move_filter(nominal, reference)
            flt = run.design
            log(f"{run.corner}: filter R1 {flt.r1 / 1e3:.3f} kOhm, C1 {flt.c1 * 1e12:.2f} pF, "
                f"C2 {flt.c2 * 1e12:.3f} pF, R3 {flt.r3 / 1e3:.3f} kOhm, C3 {flt.c3 * 1e12:.3f} pF, "
                f"zero at {1e9 * flt.r1 * flt.c1:.0f} ns")

    # Sweep and choose
    codes = sorted(set(CODES) | set(arguments.table or []))
    results = sweep(runs, codes)
    if arguments.table:
        table = arguments.table
    else:
        table = choose(runs, results, arguments.peaking_limit, arguments.error_limit * 1e-6, arguments.channel_limit)
    report(runs, results, table)

    # Judge every target
    misses = []
    for run in runs:
        for ratio, code in zip(RATIOS, table):
            values = results[run.corner, ratio, code]
            if values["spread_peaking_db"] > arguments.peaking_limit:
                misses.append(f"{run.corner} N = {ratio} peaks {values['spread_peaking_db']:.2f} dB")
            if values["error_ppm"] > arguments.error_limit:
                misses.append(f"{run.corner} N = {ratio} leaves {values['error_ppm']:.1f} ppm")
    for ratio, code in zip(RATIOS, table):
        if (code + 1) / ratio > arguments.channel_limit:
            misses.append(f"N = {ratio} code {code} gives c = {(code + 1) / ratio:.3f}")
    bandwidth = results[BANDWIDTH_CORNER, BANDWIDTH_RATIO, table[RATIOS.index(BANDWIDTH_RATIO)]]["bandwidth_mhz"]
    if not BANDWIDTH_LIMITS[0] <= bandwidth * 1e6 <= BANDWIDTH_LIMITS[1]:
        misses.append(f"bandwidth {bandwidth:.2f} MHz at N = {BANDWIDTH_RATIO} {BANDWIDTH_CORNER}")
    targets = (f"{arguments.peaking_limit} dB with the pump at x{SPREAD[0]} to x{SPREAD[-1]}, "
               f"{arguments.error_limit:.0f} ppm 1 us after a {WORD_STEP} step, c at most {arguments.channel_limit:.3f}")
    if misses:
        log(f"table {table} misses {targets}: " + "; ".join(misses))
        sys.exit(1)
    log(f"table {table} meets {targets}")


if __name__ == "__main__":
    main()
