# System model: the behavioural loop around the whole logic

"""Run `model/pll_system.sp`, the behavioural loop blocks of `model/behavioural.sp` around the whole
logic (`rtl/`, through the harness `model/system_shell.sv`), and read what it did.

The oscillator follows the vco bench's tuning table band by band: through the three points of each
band at 0.5, 0.9 and 1.3 V a parabola, and beyond the window its tangent. The table must hold all 16
bands, because a band search can try any of them. The frequency that the oscillator runs at is saved
as fctl (GHz) and read directly. The record is interpolated onto a 0.25 ns grid before it is
written, because the run's own time points (every 25 ps or less) made a 150 us cold start 2.9 GB.

`values` holds the pump, DAC and filter keys of `fnpll.modelcheck` (ipump, up_scale, dn_scale, iunit,
source_scale, unit0 to unit31, c1, r1, c2, r3, c3).
"""

import math
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from fnpll import measure, modelcheck, tuning

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "model" / "pll_system.sp"
BLOCKS = ROOT / "model" / "behavioural.sp"
SHELL = ROOT / "model" / "system_shell.sv"
OSCILLATOR = ROOT / "model" / "vco.va"
RTL = ROOT / "rtl"
TOP = "pll_system_shell"

F_REF = 50e6
T_REF = 1 / F_REF
VLEVEL = 1.8
THRESHOLD = 0.9
BANDS = 16
POINTS = (0.5, 0.9, 1.3)
PRINT_STEP = 0.25e-9
MAX_STEP = 25e-12
PORT_DELAY_LIMIT = 1e-9
FRACTION_BITS = 20

PUMP_KEYS = modelcheck.PUMP_KEYS
FILTER_KEYS = modelcheck.FILTER_KEYS
MARKERS = ("bias_done", "lock", "ready", "asleep", "mark0", "mark1", "mark2", "band_fail", "search_busy", "vco_en", "iso",
           "preset", "band0", "band1", "band2", "band3")
WAVES = ("v(fctl)", "v(vctrl)", "v(xfilter.top)") + tuple(f"v({name})" for name in MARKERS)
SHELL_LINE = re.compile(r"system_shell: ([0-9.]+) ns (.*)")


class SystemModelError(RuntimeError):
    pass


# Words and registers

def word_register(word):
    """WORD register value of N.f: N in [24:20], the fraction in [19:0]."""
    whole, fraction = modelcheck.split_word(word)
    return (whole << FRACTION_BITS) | fraction


def mode_register(cancel=True, band=None, trim=None, trim_value=177):
    """MODE register with the standby request clear; band and trim given set their overrides."""
    value = int(bool(cancel))
    if band is not None:
        if not 0 <= band < BANDS:
            raise SystemModelError(f"band {band} is not 0 to 15")
        value |= (1 << 2) | (band << 4)
    if trim is not None:
        trim_value = trim
        value |= 1 << 8
    if not 1 <= trim_value <= 255:
        raise SystemModelError(f"trim value {trim_value} is not 1 to 255")
    return value | (trim_value << 16)


# Oscillator law

def band_law(table):
    """Parabola through each band's three points: {band: (f at 0.9 V, slope, curvature)} in Hz, Hz/V, Hz/V^2."""
    if sorted(table) != list(range(BANDS)):
        raise SystemModelError(f"the tuning table holds bands {sorted(table)}, the model needs 0 to {BANDS - 1}")
    law = {}
    for band, curve in table.items():
        vctrl = np.asarray(curve["vctrl"], dtype=float)
        f_hz = np.asarray(curve["f_hz"], dtype=float)
        if len(vctrl) != len(POINTS) or not np.allclose(vctrl, POINTS):
            raise SystemModelError(f"band {band} has points at {list(vctrl)} V, expected {list(POINTS)}")
        curvature, slope, centre = np.polyfit(vctrl - POINTS[1], f_hz, 2)
        law[band] = (float(centre), float(slope), float(curvature))
    return law


def law_frequency(law, band, vctrl):
    """Frequency of the law in Hz, the parabola inside the window and its tangent outside."""
    centre, slope, curvature = law[band]
    half = POINTS[2] - POINTS[1]
    x = vctrl - POINTS[1]
    inside = min(max(x, -half), half)
    return centre + slope * inside + curvature * inside ** 2 + (slope + 2 * curvature * inside) * (x - inside)


def law_source(law):
    """B source lines for fctl, the law's frequency in GHz, on the band that the band bits select.

    The band code is formed from the bits by comparisons and each coefficient picked from it, because
    smooth selects of all 16 bands made the source the run's largest cost.
    """
    half = POINTS[2] - POINTS[1]
    clamp = f"min(max(v - {POINTS[1]}, -{half:g}), {half:g})"
    lines = [f".func fband(v, a, b, c) {{a + b*{clamp} + c*pow({clamp}, 2) + (b + 2*c*{clamp})*(v - {POINTS[1]} - {clamp})}}",
             "Bband_code band_code vss V={(V(band0) > 0.5*vlevel) + 2*(V(band1) > 0.5*vlevel)"
             " + 4*(V(band2) > 0.5*vlevel) + 8*(V(band3) > 0.5*vlevel)}"]
    for index, name in enumerate(("law_a", "law_b", "law_c")):
        picks = "".join(f"V(band_code) < {band + 0.5:g} ? {law[band][index] / 1e9:.9g} : " for band in range(BANDS - 1))
        lines.append(f"B{name} {name} vss V={{{picks}{law[BANDS - 1][index] / 1e9:.9g}}}")
    lines.append("Bband fctl vss V={fband(V(vctrl), V(law_a), V(law_b), V(law_c))}")
    return "\n".join(lines)


def law_vctrl(law, band, f_hz):
    """Control voltage at which a band runs at f_hz, by bisection on the law."""
    low, high = -1.0, 3.0
    if not law_frequency(law, band, low) < f_hz < law_frequency(law, band, high):
        raise SystemModelError(f"band {band} does not reach {f_hz / 1e6:.1f} MHz")
    for _ in range(60):
        middle = 0.5 * (low + high)
        if law_frequency(law, band, middle) < f_hz:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


# Deck

def fill_deck(law, values, t_stop, vstart, droop_c1=0.0, droop_out=0.0, t_isolated=1e-6, output="system.txt",
              max_step=MAX_STEP, *, port_delay):
    """The system deck: oscillator law, pump, DAC and filter values, start of C1, droop, span and the delay
    of the analog top's kit buffers to the logic."""
    values = {key: float(values[key]) for key in PUMP_KEYS + FILTER_KEYS}
    for key, value in values.items():
        if not math.isfinite(value) or value <= 0:
            raise SystemModelError(f"{key} = {value!r} must be a positive number")
    if not 0 < vstart < VLEVEL or t_stop <= 0 or t_isolated <= 0:
        raise SystemModelError(f"bad start {vstart} V, stop {t_stop} s or isolated time {t_isolated} s")
    if not 0 < port_delay < PORT_DELAY_LIMIT:
        raise SystemModelError(f"port delay {port_delay!r} s is not between 0 and {PORT_DELAY_LIMIT * 1e9:g} ns")
    circuit, found, _ = DECK.read_text().partition(".control")
    if not found:
        raise SystemModelError(f"{DECK.name} has no control block")

    lines = []
    for line in circuit.splitlines():
        if line.lower().startswith(".include") and "behavioural.sp" in line:
            line = f".include {BLOCKS}"
        elif line.startswith(".param vlevel"):
            line = f".param vlevel={VLEVEL} tstop={t_stop:.9g}"
        elif line.startswith(".param vstart"):
            line = f".param vstart={vstart:.6f} vmid=0.9"
        elif line.startswith(".param droop_c1"):
            line = f".param droop_c1={droop_c1:.6g} droop_out={droop_out:.6g}"
        elif line.startswith(".param tiso"):
            line = f".param tiso={t_isolated:.9g} c1_droop={values['c1']:.6g} out_droop={values['c2'] + values['c3']:.6g}"
        elif line.startswith(".param port_delay"):
            line = f".param port_delay={port_delay:.6g}"
        elif line.startswith("Bband "):
            line = law_source(law)
        lines.append(line)
    text = "\n".join(lines)
    for name in ("Bband", "tiso", "droop_c1", "vstart", "port_delay"):
        if name not in text:
            raise SystemModelError(f"{DECK.name} has no {name} line")

    # Give the pump and filter their values
    lines = text.splitlines()
    for name, keys in (("Xpump", PUMP_KEYS), ("Xfilter", FILTER_KEYS)):
        starts = [index for index, line in enumerate(lines) if line.split()[:1] == [name]]
        if len(starts) != 1:
            raise SystemModelError(f"{DECK.name} has {len(starts)} {name} instances")
        end = starts[0] + 1
        while end < len(lines) and lines[end].startswith("+"):
            end += 1
        lines.insert(end, "+ " + " ".join(f"{key}={values[key]:.9g}" for key in keys))

    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "set numdgt=15",
              "pre_osdi vco.osdi", f"save {' '.join(WAVES)}",
              f"tran {PRINT_STEP:.3g} {t_stop:.9g} 0 {max_step:.3g}", "linearize",
              f"wrdata {output} {' '.join(WAVES)}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def compile_folder(folder, parameters):
    """Compile the oscillator and the logic with the harness's parameters into a run folder."""
    for tool in ("openvaf", "iverilog"):
        if not shutil.which(tool):
            raise SystemModelError(f"{tool} not found")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    result = subprocess.run(["openvaf", str(OSCILLATOR), "-o", str(folder / "vco.osdi")],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise SystemModelError(f"openvaf failed\n{result.stdout}{result.stderr}")
    sources = sorted(str(path) for path in RTL.glob("*.sv")) + [str(SHELL)]
    overrides = []
    for name, value in parameters.items():
        if not re.fullmatch(r"[A-Z_]+", name) or not isinstance(value, int) or value < 0:
            raise SystemModelError(f"harness parameter {name} = {value!r} is not a name and a whole number")
        overrides.append(f"-P{TOP}.{name}={value}")
    result = subprocess.run(["iverilog", "-g2012", "-I", str(ROOT / "tb"), "-s", TOP] + overrides
                            + ["-o", str(folder / "pll_system.vvp")] + sources, capture_output=True, text=True)
    if result.returncode != 0:
        raise SystemModelError(f"iverilog failed\n{result.stdout}{result.stderr}")


# Reading a run

@dataclass
class Run:
    time: np.ndarray
    waves: dict
    events: list

    def level(self, name):
        return self.waves[f"v({name})"] > THRESHOLD


def read_record(path):
    """The saved waves by name, from the record ngspice writes with wrdata.

    ngspice writes a few time points that lie closer than a double can tell apart at long times (steps
    of 1e-20 s near 80 us), so a time equal to the one before is dropped; a time that goes back fails.
    """
    path = Path(path)
    if not path.is_file():
        raise measure.MeasureError(f"{path}: no such file")
    with open(path) as record:
        header = [name.lower() for name in record.readline().split()]
    if header[:1] != ["time"] or any(wave not in header for wave in WAVES):
        raise measure.MeasureError(f"{path}: header {header} lacks time or one of {WAVES}")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise measure.MeasureError(f"{path}: {error}") from None
    if data.shape[0] < 2 or data.shape[1] != len(header) or not np.all(np.isfinite(data)):
        raise measure.MeasureError(f"{path}: {data.shape[0]} rows of {data.shape[1]} fields, or a value not finite")
    steps = np.diff(data[:, 0])
    if np.any(steps < 0):
        raise measure.MeasureError(f"{path}:{int(np.flatnonzero(steps < 0)[0]) + 3}: time goes back")
    keep = np.concatenate((steps > 0, [True]))
    waves = {"time": data[keep, 0]}
    waves.update({wave: data[keep, header.index(wave)] for wave in WAVES})
    return waves


def read_run(folder, output="system.txt", log_name=None):
    folder = Path(folder)
    data = read_record(folder / output)
    events = []
    if log_name is not None:
        for line in (folder / log_name).read_text(errors="replace").splitlines():
            match = SHELL_LINE.search(line)
            if match:
                events.append((float(match.group(1)) * 1e-9, match.group(2).strip()))
    return Run(np.asarray(data["time"]), {key: np.asarray(data[key]) for key in WAVES}, events)


def rises(time, flag):
    """Times at which a logic level goes high."""
    flag = np.asarray(flag, dtype=bool)
    index = np.flatnonzero(~flag[:-1] & flag[1:]) + 1
    return time[index]


def falls(time, flag):
    flag = np.asarray(flag, dtype=bool)
    index = np.flatnonzero(flag[:-1] & ~flag[1:]) + 1
    return time[index]


def cycle_phase(time, fctl, running, t_from, t_to):
    """Reference edges from t_from to t_to, the oscillator's phase in cycles at each, and whether it ran
    through each reference cycle."""
    time = np.asarray(time, dtype=float)
    frequency = np.asarray(fctl, dtype=float) * 1e9
    running = np.asarray(running, dtype=bool)
    first = math.ceil(t_from / T_REF - 1e-9)
    last = math.floor(t_to / T_REF + 1e-9)
    if last - first < 2:
        raise measure.MeasureError(f"fewer than two reference cycles between {t_from:g} and {t_to:g} s")
    edges = np.arange(first, last + 1) * T_REF
    if edges[0] < time[0] - 1e-15 or edges[-1] > time[-1] + 1e-15:
        raise measure.MeasureError("the reference cycles reach outside the record")
    edges = np.clip(edges, time[0], time[-1])
    step = np.diff(time)
    phase = np.concatenate(([0.0], np.cumsum(0.5 * (frequency[1:] * running[1:] + frequency[:-1] * running[:-1]) * step)))
    stopped = np.concatenate(([0.0], np.cumsum(step * ~(running[1:] & running[:-1]))))
    ran = np.diff(np.interp(edges, time, stopped)) == 0
    return edges, np.interp(edges, time, phase), ran


def fitted_frequency(edges, phase, ran, width=400e-9):
    """Frequency (Hz) at each reference edge: the slope of a line fitted to the phase over `width` centred there.

    Only edges whose whole span the oscillator ran through get a value.
    """
    edges = np.asarray(edges, dtype=float)
    phase = np.asarray(phase, dtype=float)
    half = int(round(0.5 * width / T_REF))
    if half < 1 or len(edges) < 2 * half + 1:
        raise measure.MeasureError(f"{len(edges)} reference edges, a fit over {width * 1e9:.0f} ns needs {2 * half + 1}")
    offsets = np.arange(-half, half + 1) * T_REF
    centres, frequency = [], []
    for index in range(half, len(edges) - half):
        if not np.all(ran[index - half:index + half]):
            continue
        span = phase[index - half:index + half + 1]
        frequency.append(np.sum(offsets * (span - span.mean())) / np.sum(offsets ** 2))
        centres.append(edges[index])
    if not centres:
        raise measure.MeasureError(f"the oscillator never ran for {width * 1e9:.0f} ns")
    return np.array(centres), np.array(frequency)


def settle_after(ends, errors, t_from, limit_ppm=100.0):
    """Time from t_from to the first point after the last one more than limit_ppm off, or to the first point.

    The last point must hold the limit, or the loop has not settled in the span.
    """
    ends = np.asarray(ends, dtype=float)
    errors = np.abs(np.asarray(errors, dtype=float))
    inside = ends > t_from
    if np.count_nonzero(inside) < 2:
        raise measure.MeasureError("fewer than two windows after the start")
    ends, errors = ends[inside], errors[inside]
    if errors[-1] > limit_ppm:
        raise measure.MeasureError(f"the last window ending at {ends[-1] * 1e6:.3f} us is {errors[-1]:.0f} ppm off, "
                                   f"more than {limit_ppm:g}")
    over = np.flatnonzero(errors > limit_ppm)
    end = ends[over[-1] + 1] if len(over) else ends[0]
    return float(end - t_from)


def read_figures(path):
    """The 'name = number' lines of a log."""
    figures = {}
    for line in Path(path).read_text(errors="replace").splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*", line)
        if match:
            try:
                figures[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                raise SystemModelError(f"{path}: unparsed figure line {line!r}") from None
    return figures


# Delay of the analog top's outputs to the logic

PORT_FIGURES = tuple(f"port_{port}_{edge}_ps" for port in ("clk_ref", "lock_up", "lock_dn", "lock_win")
                     for edge in ("rise", "fall"))


def port_delay(figures):
    """Delays from the analog top to the logic in s: the mean of the kit buffers on up, dn and win, the mean of
    clk_ref's route from ref_pfd, and each edge's."""
    missing = [name for name in PORT_FIGURES if name not in figures]
    if missing:
        raise SystemModelError(f"the port deck printed no {', '.join(missing)}")
    delays = {name: figures[name] * 1e-12 for name in PORT_FIGURES}
    # The route's few ps can read a little below zero at the deck's step.
    bad = [name for name, value in delays.items()
           if not (-PORT_DELAY_LIMIT if "clk_ref" in name else 0) < value < PORT_DELAY_LIMIT]
    if bad:
        raise SystemModelError(f"port delays out of range: {', '.join(f'{name} {delays[name] * 1e12:.1f} ps' for name in bad)}")
    route = [value for name, value in delays.items() if "clk_ref" in name]
    buffered = [value for name, value in delays.items() if "clk_ref" not in name]
    return sum(buffered) / len(buffered), sum(route) / len(route), delays


# Standby entries of the relock script

ENTERED = re.compile(r"case (\d) kept ([-+0-9.]+) aimed ([-+0-9.]+) remainder ([-+0-9.]+)")
WOKEN = re.compile(r"case (\d) wake")


@dataclass
class Entry:
    request: float
    wake: float
    isolated: float
    kept: float
    aimed: float
    remainder: float

    def aimed_reached(self, name):
        """The kept phase is the aimed one, and the aim meets the case's wish."""
        if abs(self.kept - self.aimed) > 1e-5:
            return False
        if name.startswith("largest"):
            return abs(self.kept) >= 1.0
        if name.startswith("dphi near 0"):
            return abs(self.kept) <= 0.1
        if name.endswith("+0.5"):
            return self.remainder >= 0.45
        return self.remainder <= -0.45


def standby_entries(run, count):
    """Each standby entry of the relock script: request, wake, time C1 was isolated, kept phase."""
    marks = run.level("mark0") | run.level("mark1") | run.level("mark2")
    requests = rises(run.time, run.level("asleep"))
    isolated_from = rises(run.time, run.level("iso"))
    isolated_to = falls(run.time, run.level("iso"))
    kept = {int(match.group(1)): match for _, text in run.events if (match := ENTERED.match(text))}
    woken = {int(match.group(1)): time for time, text in run.events if (match := WOKEN.match(text))}
    if len(requests) != count or len(kept) != count or len(woken) != count or not np.any(marks):
        raise measure.MeasureError(f"the run shows {len(requests)} standby requests, {len(kept)} kept phases and "
                                   f"{len(woken)} wakes, expected {count} each")
    entries = []
    for index, request in enumerate(requests):
        start = isolated_from[isolated_from > request]
        stop = isolated_to[isolated_to > request]
        if not len(start) or not len(stop):
            raise measure.MeasureError(f"C1 was not isolated after the standby request at {request * 1e6:.3f} us")
        match = kept[index]
        entries.append(Entry(request=float(request), wake=woken[index], isolated=float(stop[0] - start[0]),
                             kept=float(match.group(2)), aimed=float(match.group(3)),
                             remainder=float(match.group(4))))
    return entries


# Steps of the cold start

@dataclass
class ColdStart:
    bias_ready: float
    searches: list
    first_lock_flag: float
    ready: float

    @property
    def first_search_end(self):
        return self.searches[0][1]

    def describe(self):
        """Each step's time after the bias wait, in seconds."""
        steps = {}
        for index, (start, end) in enumerate(self.searches):
            steps[f"band search {index + 1} done after the bias wait"] = end - self.bias_ready
            steps[f"band search {index + 1} length"] = end - start
        steps["first lock flag after the bias wait"] = self.first_lock_flag - self.bias_ready
        if np.isfinite(self.ready):
            steps["ready after the bias wait"] = self.ready - self.bias_ready
        return steps


def coldstart_steps(run, whole=True):
    """Steps of a cold start; a run that stops before the end of the trim (whole false) has no ready flag."""
    bias = rises(run.time, run.level("bias_done"))
    starts = rises(run.time, run.level("search_busy"))
    ends = falls(run.time, run.level("search_busy"))
    starts = starts[:len(ends)] if not whole else starts
    locks = rises(run.time, run.level("lock"))
    ready = rises(run.time, run.level("ready"))
    if not whole:
        ready = np.array([np.nan])
    if not len(bias) or not len(starts) or len(ends) < len(starts) or not len(locks) or not len(ready):
        raise measure.MeasureError(f"the cold start shows {len(bias)} ends of the bias wait, {len(starts)} band "
                                   f"searches ({len(ends)} ended), {len(locks)} lock flags and {len(ready)} ready "
                                   f"flags by {run.time[-1] * 1e6:.1f} us")
    return ColdStart(float(bias[0]), [(float(start), float(end)) for start, end in zip(starts, ends)],
                     float(locks[0]), float(ready[0]))


def isolated_time(standby_cycles):
    """Time that C1 is isolated in the harness's standby of standby_cycles reference cycles.

    The sequencer isolates C1 a few cycles after the request's write and connects it again a few
    cycles after the wake's, 8 cycles longer in all. The relock bench checks every entry against it.
    """
    return (standby_cycles + 8) * T_REF
