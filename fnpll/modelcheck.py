# Fractional spur on the ngspice model

"""Largest in-band fractional spur of the behavioural loop at one word.

`run_check(runner, name, word, values, cancel, log)` runs `model/loop_model.sp` with the blocks of
`model/behavioural.sp` and returns the largest spur from 100 kHz to 2.5 MHz as `fnpll.spectrum.Spur`
(offset in Hz, level in dBc).

`values` must hold exactly these keys, every value a finite number:

| Key | Unit | Goes to |
|---|---|---|
| `f0`, `kvco`, `v0` | Hz, Hz/V, V | oscillator law f0 + kvco (vctrl - v0) on the band in use |
| `ipump` | A | pump current per code step, (code + 1) x ipump, with code N - 1 from the logic |
| `up_scale`, `dn_scale` | 1 | up and down pump currents over (code + 1) x ipump |
| `iunit` | A | current of one DAC unit during the 5 ns window |
| `source_scale` | 1 | DAC source over 16 units |
| `unit0` to `unit31` | 1 | each unit's current over iunit |
| `c1`, `r1`, `c2`, `r3`, `c3` | F, ohm, F, ohm, F | loop filter |
| `gain` | 1/256 | trim gain code given to the logic, an integer from 1 to 255 |

The currents, ratios and filter elements must be positive. The oscillator must reach the word's
frequency at a positive control voltage below 1.8 V.

The run goes as follows. The logic (`rtl/`, top `pll_logic_ivl`) and the oscillator (`model/vco.va`)
are compiled into the run folder as `pll_logic.vvp` and `vco.osdi`, names in lower case because
ngspice lowers the case of `sim_args`. An open-loop probe with the phase detector held off (folder
NAME_probe, about 36 s of CPU) gives the mean divider edge modulo the reference period over one period
of the modulator's pattern. The run itself (folder NAME) starts with the filter preset to the word's
control voltage and the reference placed so that ref_pfd meets that mean edge. The detector and the
DAC window are held off until `T_COMPARE` (150 ns) while the logic leaves reset. The loop then settles
for `SETTLE_CYCLES` (100) reference cycles, and ngspice keeps only the `record_cycles(word)` cycles
after that, a whole number of periods of the pattern (736 cycles at N.f = 13.0625). The transient
runs with `OPTIONS` (reltol 1e-5) and a 5 ps step limit. The rising edges of outp, div and ref_pfd
in the record go to `outp_edges.txt`, `div_edges.txt` and `ref_pfd_edges.txt`, the waveform file is
then deleted, and the spur is measured on the oscillator's edges by `fnpll.spectrum.spur_level_dbc`.
Every comparison of the record must find its divider edge within half a reference period.
"""

import math
import numbers
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np

from fnpll import measure, spectrum

ROOT = Path(__file__).resolve().parent.parent
MODEL_DECK = ROOT / "model" / "loop_model.sp"
MODEL_BLOCKS = ROOT / "model" / "behavioural.sp"
OSCILLATOR = ROOT / "model" / "vco.va"
RTL = ROOT / "rtl"
LOGIC_TOP = "pll_logic_ivl"

F_REF = 50e6
T_REF = 1 / F_REF
FRACTION_BITS = 20
RATIO_RANGE = (10.0, 16.0)
VLEVEL = 1.8
THRESHOLD = 0.9
BAND = (100e3, 2.5e6)

# Start, settling and record
T_COMPARE = 150e-9
PROBE_FROM = 200e-9
SETTLE_CYCLES = 100
PATTERN_PERIODS = 10
WINDOW_LOBE = 4
LONGEST_RECORD = 1280
PRINT_STEP = 5e-12
MAX_STEP = 5e-12
OPTIONS = ("reltol=1e-5",)

OSCILLATOR_KEYS = ("f0", "kvco", "v0")
PUMP_KEYS = ("ipump", "up_scale", "dn_scale", "iunit", "source_scale") + tuple(f"unit{k}" for k in range(32))
FILTER_KEYS = ("c1", "r1", "c2", "r3", "c3")
VALUE_KEYS = OSCILLATOR_KEYS + PUMP_KEYS + FILTER_KEYS + ("gain",)

WAVES = ("v(outp)", "v(div)", "v(ref_pfd)")


class ModelCheckError(RuntimeError):
    pass


# Word and record

def split_word(word):
    """Integer part and 20-bit fraction of N.f."""
    try:
        word = float(word)
    except (TypeError, ValueError):
        raise ModelCheckError(f"word {word!r} is not a number") from None
    # 800 MHz is the integer 16 itself; no fraction may be added to it
    if not math.isfinite(word) or not RATIO_RANGE[0] <= word <= RATIO_RANGE[1]:
        raise ModelCheckError(f"word {word} lies outside {RATIO_RANGE[0]} to {RATIO_RANGE[1]}")
    whole = int(math.floor(word))
    fraction = round((word - whole) * 2 ** FRACTION_BITS)
    if fraction == 2 ** FRACTION_BITS:
        whole, fraction = whole + 1, 0
    if whole + fraction / 2 ** FRACTION_BITS > RATIO_RANGE[1]:
        raise ModelCheckError(f"word {word} lies above {RATIO_RANGE[1]}")
    return whole, fraction


def pattern_period(fraction, longest=LONGEST_RECORD):
    """Reference cycles after which the MASH 1-1-1's three accumulators return to their reset state."""
    size = 2 ** FRACTION_BITS
    if fraction == 0:
        return 1
    first = second = third = 0
    for cycle in range(1, longest + 1):
        first, second, third = (first + fraction) % size, (second + first) % size, (third + second) % size
        if first == second == third == 0:
            return cycle
    raise ModelCheckError(f"the modulator's pattern at fraction {fraction} is longer than {longest} cycles")


def record_cycles(word):
    """Reference cycles kept for the spectrum, a whole number of periods of the word's pattern.

    The pattern's tones lie at multiples of f_ref / P. The lowest must lie PATTERN_PERIODS bins from
    the carrier, and the first above the band must lie WINDOW_LOBE + LOBE_BINS bins beyond the band's
    top, so that no lobe summed about an in-band peak reaches into that tone's main lobe.
    """
    _, fraction = split_word(word)
    period = pattern_period(fraction)
    tone = F_REF / period
    above = (math.floor(BAND[1] / tone) + 1) * tone
    clear = (WINDOW_LOBE + spectrum.LOBE_BINS) / ((above - BAND[1]) * T_REF)
    cycles = period * max(PATTERN_PERIODS, math.ceil(clear / period))
    if cycles > LONGEST_RECORD:
        raise ModelCheckError(f"word {word} needs a record of {cycles} cycles, more than {LONGEST_RECORD}")
    return cycles


def timeline(word):
    """Start of the record and end of the run, in seconds."""
    start = T_COMPARE + SETTLE_CYCLES * T_REF
    return start, start + record_cycles(word) * T_REF


# Deck

def check_values(values):
    """The values as floats, after checking their keys and ranges."""
    if not isinstance(values, dict):
        raise ModelCheckError("values must be a dict")
    missing = [key for key in VALUE_KEYS if key not in values]
    extra = sorted(set(values) - set(VALUE_KEYS))
    if missing or extra:
        raise ModelCheckError(f"values lack {', '.join(missing) or 'nothing'} and have no use for "
                              f"{', '.join(extra) or 'nothing'}")
    checked = {}
    for key in VALUE_KEYS:
        value = values[key]
        if isinstance(value, bool) or not isinstance(value, numbers.Real):
            raise ModelCheckError(f"{key} = {value!r} is not a number")
        number = float(value)
        if not math.isfinite(number):
            raise ModelCheckError(f"{key} = {value!r} is not finite")
        if key != "v0" and number <= 0:
            raise ModelCheckError(f"{key} = {value!r} must be positive")
        checked[key] = number
    if checked["gain"] != round(checked["gain"]) or checked["gain"] > 255:
        raise ModelCheckError(f"gain = {values['gain']!r} is not a code from 1 to 255")
    checked["gain"] = int(checked["gain"])
    return checked


def control_voltage(word, values):
    """Control voltage at which the oscillator runs at the word's frequency."""
    vctrl = values["v0"] + (word * F_REF - values["f0"]) / values["kvco"]
    if not 0 < vctrl < VLEVEL:
        raise ModelCheckError(f"the oscillator needs {vctrl:.3f} V for {word * F_REF / 1e6:.3f} MHz")
    return vctrl


def _instance_end(lines, name):
    starts = [index for index, line in enumerate(lines) if line.split()[:1] == [name]]
    if len(starts) != 1:
        raise ModelCheckError(f"{MODEL_DECK.name} has {len(starts)} {name} instances, expected one")
    end = starts[0] + 1
    while end < len(lines) and lines[end].startswith("+"):
        end += 1
    return end


def fill_deck(word, values, cancel, tdiv0, t_stop, t_save, t_compare, output, max_step=MAX_STEP, options=OPTIONS,
              deck=MODEL_DECK, changes=None, instances=None, elements=None):
    """The model deck for one run: word, values, cancellation, reference phase and saved span.

    options are simulator options as NAME=VALUE. changes sets more of the deck's parameters (a word
    step, the reference's lateness, the filter's start), each NAME to a number or text, and instances
    gives instances more values ({"Xdivider": {"latency": 452e-12}}). elements replaces whole one-line
    elements by name ({"Vdrift": "Vdrift vctrl_osc vctrl pwl(...)"}).
    """
    values = check_values(values)
    whole, fraction = split_word(word)
    control_voltage(whole + fraction / 2 ** FRACTION_BITS, values)
    if not 0 <= t_save < t_stop or not 0 < max_step <= 100e-12 or not 0 <= tdiv0 < T_REF:
        raise ModelCheckError(f"bad span: save from {t_save}, stop {t_stop}, step {max_step}, tdiv0 {tdiv0}")

    # Take the deck's circuit and set its parameters
    text = Path(deck).read_text()
    circuit, found, _ = text.partition(".control")
    if not found:
        raise ModelCheckError(f"{Path(deck).name} has no control block")
    parameters = {"n_int": whole, "word_start": fraction, "word_step": fraction, "gain": values["gain"],
                  "cancel": 1 if cancel else 0, "tstep": f"{t_stop + 1e-6:.6g}", "tstop": f"{t_stop:.6g}",
                  "f0": f"{values['f0']:.9g}", "kvco": f"{values['kvco']:.9g}", "v0": f"{values['v0']:.9g}",
                  "tdiv0": f"{tdiv0:.9g}", "tlate": "0", "tcompare": f"{t_compare:.9g}", "n_step": whole}
    for name, value in (changes or {}).items():
        parameters[name] = f"{value:.9g}" if isinstance(value, float) else str(value)
    lines = []
    seen = set()
    for line in circuit.splitlines():
        if line.lower().startswith(".include") and "behavioural.sp" in line:
            line = f".include {MODEL_BLOCKS}"
        if line.lower().startswith(".param"):
            for name, value in parameters.items():
                line, count = re.subn(rf"(?<![\w]){name}=[^\s]+", f"{name}={value}", line)
                if count:
                    seen.add(name)
        lines.append(line)
    missing = set(parameters) - seen
    if missing:
        raise ModelCheckError(f"{Path(deck).name} sets no {', '.join(sorted(missing))}")

    # Give the pump, DAC and filter their values after each instance's last line
    for name, keys in (("Xpump", PUMP_KEYS), ("Xfilter", FILTER_KEYS)):
        end = _instance_end(lines, name)
        lines.insert(end, "+ " + " ".join(f"{key}={values[key]:.9g}" for key in keys))
    for name, text in (elements or {}).items():
        found = [index for index, line in enumerate(lines) if line.split()[:1] == [name]]
        if len(found) != 1 or (found[0] + 1 < len(lines) and lines[found[0] + 1].startswith("+")):
            raise ModelCheckError(f"{Path(deck).name} has no single one-line {name}")
        lines[found[0]] = text
    for name, extra in (instances or {}).items():
        end = _instance_end(lines, name)
        lines.insert(end, "+ " + " ".join(f"{key}={float(value):.9g}" for key, value in extra.items()))

    # Keep only the span after t_save
    for option in options:
        if not re.fullmatch(r"\w+=[\w.+-]+", option):
            raise ModelCheckError(f"option {option!r} is not NAME=VALUE")
        lines.append(f".option {option}")
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "set numdgt=12",
              "pre_osdi vco.osdi",
              f"tran {PRINT_STEP:.3g} {t_stop:.9g} {t_save:.9g} {max_step:.3g}",
              f"wrdata {output} {' '.join(WAVES)}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def prepare_folder(folder):
    """Compile the oscillator and the logic into a run folder."""
    for tool in ("openvaf", "iverilog"):
        if not shutil.which(tool):
            raise ModelCheckError(f"{tool} not found")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    result = subprocess.run(["openvaf", str(OSCILLATOR), "-o", str(folder / "vco.osdi")],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise ModelCheckError(f"openvaf failed\n{result.stdout}{result.stderr}")
    sources = sorted(str(path) for path in RTL.glob("*.sv"))
    if not sources:
        raise ModelCheckError(f"no RTL under {RTL}")
    result = subprocess.run(["iverilog", "-g2012", "-s", LOGIC_TOP, "-o", str(folder / "pll_logic.vvp")] + sources,
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise ModelCheckError(f"iverilog failed\n{result.stdout}{result.stderr}")


# Measurements

def mean_edge_phase(edges, period=T_REF):
    """Mean of edge times modulo the period, taken around the first edge so that a wrap does not split them."""
    edges = np.asarray(edges, dtype=float)
    if len(edges) == 0 or not np.all(np.isfinite(edges)):
        raise ModelCheckError("no divider edges to average")
    phases = np.mod(edges, period)
    spread = np.mod(phases - phases[0] + 0.5 * period, period) - 0.5 * period
    return float(np.mod(phases[0] + spread.mean(), period))


def comparison_errors(ref_edges, div_edges):
    """Divider edge less ref_pfd edge at every ref_pfd edge, each against its nearest divider edge."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    div_edges = np.asarray(div_edges, dtype=float)
    if len(ref_edges) == 0 or len(div_edges) == 0:
        raise ModelCheckError(f"{len(ref_edges)} ref_pfd and {len(div_edges)} divider edges")
    nearest = div_edges[np.abs(div_edges[None, :] - ref_edges[:, None]).argmin(axis=1)]
    errors = nearest - ref_edges
    worst = float(np.max(np.abs(errors)))
    if worst >= 0.5 * T_REF:
        raise ModelCheckError(f"a comparison found no divider edge within half a period (worst {worst * 1e9:.2f} ns)")
    return errors


def write_edges(path, edges):
    Path(path).write_text("".join(f"{edge:.17g}\n" for edge in edges))


def probe_edges(folder, output, t_from):
    """Divider edges of the open-loop probe from t_from on."""
    data = measure.read_wrdata(Path(folder) / output, WAVES)
    div = measure.rising_edges(data["time"], data["v(div)"], THRESHOLD)
    return div[div >= t_from]


def spur_from_edges(path, word):
    """Largest spur in the band of the oscillator edges in an edge file, one time a line."""
    return spectrum.spur_level_dbc(spectrum.read_edges(path), word * F_REF, *BAND)


def record_spur(folder, output, word, cycles, log):
    """Write the record's edge files, check the comparisons, and measure the spur on outp's edges."""
    folder = Path(folder)
    data = measure.read_wrdata(folder / output, WAVES)
    edges = {name: measure.rising_edges(data["time"], data[f"v({name})"], THRESHOLD)
             for name in ("outp", "div", "ref_pfd")}
    for name, times in edges.items():
        write_edges(folder / f"{name}_edges.txt", times)

    # Drop the waveforms, about 6 MB a microsecond, once their edges are kept
    (folder / output).unlink()

    # Check every comparison of the record
    if abs(len(edges["ref_pfd"]) - cycles) > 1:
        raise ModelCheckError(f"{len(edges['ref_pfd'])} ref_pfd edges in a record of {cycles} cycles")
    errors = comparison_errors(edges["ref_pfd"], edges["div"])
    period = pattern_period(split_word(word)[1])
    log(f"comparisons: {len(errors)}, mean error {errors[:period].mean() * 1e12:+.1f} ps over the first "
        f"pattern period and {errors[-period:].mean() * 1e12:+.1f} ps over the last, "
        f"largest {np.max(np.abs(errors)) * 1e12:.0f} ps")

    # Measure the spur on the saved edge file
    outp = edges["outp"]
    f_word = word * F_REF
    measured = (len(outp) - 1) / (outp[-1] - outp[0])
    log(f"record: {len(outp)} oscillator edges over {(outp[-1] - outp[0]) * 1e6:.3f} us, "
        f"{(measured / f_word - 1) * 1e6:+.2f} ppm from {f_word / 1e6:.4f} MHz")
    return spur_from_edges(folder / "outp_edges.txt", word)


# Runs

def copy_compiled(source, target):
    """Copy a prepared folder's compiled oscillator and logic into another run folder."""
    target.mkdir(parents=True, exist_ok=True)
    for name in ("vco.osdi", "pll_logic.vvp"):
        shutil.copy2(source / name, target / name)


def probe_tdiv0(runner, name, word, values, log):
    """Mean divider edge modulo the reference period in open loop over one period of the pattern."""
    _, fraction = split_word(word)
    period = pattern_period(fraction)
    t_stop = PROBE_FROM + (period + 1) * T_REF
    text = fill_deck(word, values, False, 0.0, t_stop, PROBE_FROM - T_REF, t_stop + 100e-9, "probe.txt", options=())
    folder = runner.run(name, text)
    edges = probe_edges(folder, "probe.txt", PROBE_FROM)
    if len(edges) < period:
        raise ModelCheckError(f"the probe gave {len(edges)} divider edges after {PROBE_FROM * 1e9:.0f} ns, "
                              f"need {period}")
    tdiv0 = mean_edge_phase(edges[:period])
    log(f"probe: mean divider edge {tdiv0 * 1e9:.4f} ns modulo {T_REF * 1e9:.0f} ns over {period} cycles")
    return tdiv0


def run_check(runner, name, word, values, cancel, log, max_step=MAX_STEP, options=OPTIONS):
    """Largest spur from 100 kHz to 2.5 MHz of the model at one word, as fnpll.spectrum.Spur.

    runner is an fnpll.bench.Runner, name the run's folder under the bench's folder, word N.f,
    values as in the module's docstring, cancel the cancellation enable and log a function of one
    message. max_step is the transient's step limit and options the simulator options (NAME=VALUE).
    """
    values = check_values(values)
    whole, fraction = split_word(word)
    word = whole + fraction / 2 ** FRACTION_BITS
    vctrl = control_voltage(word, values)
    cycles = record_cycles(word)
    t_save, t_stop = timeline(word)
    log(f"{name}: N.f = {word:.6f} ({whole} + {fraction}/2^20), cancellation {'on' if cancel else 'off'}, "
        f"filter preset {vctrl:.4f} V, {SETTLE_CYCLES} cycles to settle and {cycles} recorded, "
        f"step limit {max_step * 1e12:.1f} ps" + "".join(f", {option}" for option in options))

    # Compile into the run's folder and the probe's
    folder = runner.env["dir"] / name
    prepare_folder(folder)
    copy_compiled(folder, runner.env["dir"] / f"{name}_probe")

    # Find the lock point, then run and measure
    tdiv0 = probe_tdiv0(runner, f"{name}_probe", word, values, lambda message: log(f"{name}: {message}"))
    text = fill_deck(word, values, cancel, tdiv0, t_stop, t_save, T_COMPARE, "record.txt", max_step, options)
    runner.run(name, text)
    spur = record_spur(folder, "record.txt", word, cycles, lambda message: log(f"{name}: {message}"))
    log(f"{name}: largest spur {spur.level_dbc:.2f} dBc at {spur.offset_hz / 1e6:.4f} MHz "
        f"(model, behavioural loop)")
    return spur


# Trial at the typical corner

def trial_values(tuning_path, word, seed=1):
    """Nominal values for a trial run: the oscillator from a tuning table, the rest as drawn here."""
    from fnpll import tuning

    table = tuning.read_table(tuning_path)
    band, vctrl = tuning.choose_band(table, word * F_REF)
    values = {"f0": word * F_REF, "kvco": tuning.gain_at(table, word * F_REF), "v0": vctrl,
              "ipump": 10e-6, "up_scale": 1.08, "dn_scale": 1.10, "iunit": 7.5e-6, "source_scale": 1.0,
              "c1": 77.5e-12, "r1": 6.97e3, "c2": 7.71e-12, "r3": 5.11e3, "c3": 0.83e-12, "gain": 186}
    units = 1 + 0.01 * np.random.default_rng(seed).standard_normal(32)
    values.update({f"unit{k}": float(unit) for k, unit in enumerate(units)})
    return band, values


def main():
    import argparse
    import time

    from fnpll import bench

    parser = argparse.ArgumentParser(description="Fractional spur of the behavioural model at one word")
    parser.add_argument("--tuning", required=True, help="tuning.csv of the vco bench at the corner")
    parser.add_argument("--out", required=True, help="run folder, made if missing")
    parser.add_argument("--word", type=float, default=13.0625)
    parser.add_argument("--cancel", choices=("on", "off", "both"), default="both")
    parser.add_argument("--max-step", type=float, default=MAX_STEP)
    parser.add_argument("--option", action="append", help="simulator option NAME=VALUE, in place of "
                        + " ".join(OPTIONS))
    parser.add_argument("--seed", type=int, default=1)
    arguments = parser.parse_args()

    def log(message):
        print(f"modelcheck: {message}", flush=True)

    band, values = trial_values(arguments.tuning, arguments.word, arguments.seed)
    log(f"band {band}, v0 {values['v0']:.4f} V, kvco {values['kvco'] / 1e6:.2f} MHz/V, unit mismatch "
        f"{100 * np.std([values[f'unit{k}'] for k in range(32)]):.2f} % rms (seed {arguments.seed})")
    folder = Path(arguments.out).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    states = {"on": [True], "off": [False], "both": [True, False]}[arguments.cancel]
    runner = bench.Runner({"dir": folder, "corner": "tt"}, "modelcheck", parallel=2, nice=0)
    started = time.time()
    jobs = {cancel: runner.pool.submit(run_check, runner, f"cancel_{'on' if cancel else 'off'}", arguments.word,
                                       values, cancel, log, arguments.max_step,
                                       OPTIONS if arguments.option is None else arguments.option)
            for cancel in states}
    try:
        spurs = {cancel: job.result() for cancel, job in jobs.items()}
    except (RuntimeError, measure.MeasureError) as error:
        runner.stop()
        raise SystemExit(f"modelcheck: {error}")
    for cancel, spur in spurs.items():
        log(f"cancellation {'on' if cancel else 'off'}: {spur.level_dbc:.2f} dBc at {spur.offset_hz / 1e6:.4f} MHz")
    runner.report(started)


if __name__ == "__main__":
    main()
