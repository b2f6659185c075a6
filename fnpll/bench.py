# Bench environment from signoff, deck filling and the ngspice runner of the command benches

import os
import re
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from fnpll import linear, loopcheck, measure, tuning

VARIABLES = {
    "header": ("SIGNOFF_HEADER", str),
    "netlist": ("SIGNOFF_NETLIST", str),
    "dir": ("SIGNOFF_DIR", Path),
    "corner": ("SIGNOFF_CORNER", str),
    "vdd": ("SIGNOFF_VDD", float),
    "temp": ("SIGNOFF_TEMP", float),
}

SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE | re.MULTILINE)
# Project files of subcircuits that join the blocks and are no cell of their own
TOPS = {"pll_analog"}
KIT_LIBRARY = re.compile(r"(/opt/pdk|\$PDK_ROOT)/", re.IGNORECASE)


def environment(bench):
    # Read the corner that signoff gives a command bench
    values = {}
    for key, (name, kind) in VARIABLES.items():
        if name not in os.environ:
            sys.exit(f"{bench}: {name} is not set; run this bench through signoff")
        try:
            values[key] = kind(os.environ[name])
        except ValueError:
            sys.exit(f"{bench}: {name} = {os.environ[name]!r} is not a {kind.__name__}")
    return values


def netlist_cells(env):
    """Names of the subcircuits in this corner's netlist, lower case."""
    return {name.lower() for name in SUBCKT.findall(Path(env["netlist"]).read_text(errors="replace"))}


def fill_deck(env, path, values=None, replace=None, title=None, extra=()):
    """A bench deck on this corner's header and netlist, its parameters filled and some lines replaced.

    The netlist's blocks and the kit's library come from the netlist, so that every corner and
    layout reaches the deck; a block that the netlist lacks is an error. Any other project file
    is included by its full path, and a file of the run folder as it stands. values fills the
    lines '.param NAME = ...'. replace swaps the line of instance NAME, of '.model NAME' or of a
    control line that starts with the key's words ('foreach band'), with its continuation lines,
    for the given text. A value or a replacement that finds no line is an error.
    """
    values = values or {}
    replace = {name.lower(): text for name, text in (replace or {}).items()}
    root = Path.cwd()
    cells = netlist_cells(env)
    lines = Path(path).read_text().splitlines()
    filled = [title or lines[0], f".include {env['header']}", f".include {env['netlist']}"]
    filled += [f".include {name}" for name in extra]
    found = set()
    skipping = False
    for line in lines[1:]:
        if skipping and line.startswith("+"):
            continue
        skipping = False
        fields = line.split()
        keyword = fields[0].lower() if fields else ""
        if keyword == ".include":
            include = fields[1]
            if KIT_LIBRARY.match(include) or Path(include).stem.lower() in cells:
                continue
            if include.startswith("spice/") and Path(include).stem.lower() not in TOPS:
                raise RuntimeError(f"{Path(path).name} includes {include}, a block that the bench's cell list "
                                   "does not give it")
            filled.append(f".include {root / include}" if (root / include).is_file() else line)
            continue
        if keyword == ".param" and len(fields) >= 4 and fields[2] == "=" and fields[1] in values:
            filled.append(f".param {fields[1]} = {values[fields[1]]}")
            found.add(fields[1])
            continue
        if keyword == ".model" and len(fields) > 1:
            names = [fields[1].lower()]
        elif keyword and not keyword.startswith("."):
            names = [keyword] + ([f"{keyword} {fields[1].lower()}"] if len(fields) > 1 else [])
        else:
            names = []
        name = next((name for name in names if name in replace), None)
        if name is not None:
            filled.append(replace[name])
            found.add(name)
            skipping = True
            continue
        filled.append(line)
    missing = (set(values) | set(replace)) - found
    if missing:
        raise RuntimeError(f"{Path(path).name} has no .param, .model or instance line for {', '.join(sorted(missing))}")
    return "\n".join(filled) + "\n"


# Scheduling priority of the command benches' ngspice runs
# The loop bench's two long runs set the length of a sign-off run, so every other bench's runs
# take a lower priority and fill the cores that the loop leaves.
BESIDE_LOOP = 10
FILTER_FIT_LIMIT = 0.03


def fitted_filter(runner, log):
    """The loop filter's elements, fitted to its own AC sweep (benches/filter_ac.sp) at the runner's corner."""
    folder = runner.run("filter_ac", runner.fill(Path.cwd() / "benches" / "filter_ac.sp"))
    flt, worst = linear.fit_filter(*linear.read_filter_sweep(folder / "filter_ac.txt"))
    log(f"filter fit: R1 {flt.r1 / 1e3:.3f} kOhm, C1 {flt.c1 * 1e12:.2f} pF, C2 {flt.c2 * 1e12:.3f} pF, "
        f"R3 {flt.r3 / 1e3:.3f} kOhm, C3 {flt.c3 * 1e12:.3f} pF, worst error {100 * worst:.2f} %")
    if worst > FILTER_FIT_LIMIT:
        raise RuntimeError(f"the filter fit is off by {100 * worst:.1f} % somewhere in the sweep")
    return flt


class FalseStart(RuntimeError):
    """A run stopped early because its operating point failed the bench's check."""


class SimulationError(RuntimeError):
    pass


def initial_solution(text):
    # Node voltages of the transient's operating point from the log, once ngspice has listed them
    lines = text.splitlines()
    try:
        start = next(i for i, line in enumerate(lines) if line.startswith("Initial Transient Solution"))
        header = next(i for i in range(start, len(lines)) if lines[i].split()[:2] == ["Node", "Voltage"])
        first = header + 2
        last = next(i for i in range(first, len(lines)) if not lines[i].strip())
    except StopIteration:
        return None
    point = {}
    for line in lines[first:last]:
        fields = line.split()
        if len(fields) == 2 and "#" not in fields[0]:
            point[f"v({fields[0].lower()})"] = np.array([float(fields[1])])
    return point


def scan_errors(text):
    """Shim reversals of an ngspice log; any other error line, matched anywhere in a line, fails the run."""
    reversals, errors = loopcheck.scan_log(text)
    if errors:
        raise measure.MeasureError("\n".join(f"{number}: {line}" for number, line in errors[:20]))
    return reversals


class Runner:
    """Runs the ngspice decks of one bench, at most `parallel` at a time, and keeps each child's CPU time.

    With folders, each deck runs in a folder of its own name under the bench's folder, else in the
    bench's folder. Once a run fails, the runs still going are stopped.
    """

    def __init__(self, env, bench, parallel=1, folders=True, nice=BESIDE_LOOP):
        self.env = env
        self.bench = bench
        self.folders = folders
        self.nice = nice
        self.cpu = {}
        self.running = {}
        self.stopping = False
        self.lock = threading.Lock()
        self.pool = ThreadPoolExecutor(max_workers=parallel)

    def log(self, message):
        print(f"{self.bench}: {message}", flush=True)

    def lower_priority(self):
        if self.nice:
            os.nice(self.nice)

    def fill(self, path, values=None, replace=None, title=None, extra=()):
        return fill_deck(self.env, path, values, replace, title, extra)

    def stop(self):
        with self.lock:
            self.stopping = True
            for process in self.running.values():
                if process.poll() is None:
                    process.kill()

    def run(self, name, text, scan=scan_errors, early_check=None):
        """Run one deck; scan(log) returns the shim's reversals or raises; early_check(point) may stop a false start."""
        folder = self.env["dir"] / name if self.folders else self.env["dir"]
        folder.mkdir(exist_ok=True)
        deck = folder / f"{name}.sp"
        deck.write_text(text)
        log_path = folder / f"{name}.log"
        self.log(f"{name}: started")
        wall = time.time()
        false_start = None
        with open(log_path, "w") as output:
            with self.lock:
                if self.stopping:
                    raise SimulationError(f"{name} not started, another run failed")
                process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=output,
                                           stderr=subprocess.STDOUT, preexec_fn=self.lower_priority)
                self.running[name] = process
            # This child's own CPU time, since other runs go on beside it
            if early_check is None:
                _, status, usage = os.wait4(process.pid, 0)
            else:
                checked = False
                while True:
                    pid, status, usage = os.wait4(process.pid, os.WNOHANG)
                    if pid:
                        break
                    if not checked:
                        point = initial_solution(log_path.read_text(errors="replace"))
                        if point is not None:
                            checked = True
                            try:
                                early_check(point)
                            except RuntimeError as error:
                                false_start = error
                                process.kill()
                    time.sleep(2)
            process.returncode = os.waitstatus_to_exitcode(status)
        cpu = usage.ru_utime + usage.ru_stime
        with self.lock:
            self.cpu[name] = self.cpu.get(name, 0.0) + cpu
            del self.running[name]
        if false_start is not None:
            raise FalseStart(f"{name}: {false_start}")
        logged = log_path.read_text(errors="replace")
        tail = "\n".join(logged.splitlines()[-20:])
        try:
            reversals = scan(logged)
        except measure.MeasureError as error:
            raise SimulationError(f"ngspice failed on {name} (exit {process.returncode})\n{error}\n{tail}") from None
        if process.returncode != 0:
            raise SimulationError(f"ngspice failed on {name} (exit {process.returncode})\n{tail}")
        self.log(f"{name}: {time.time() - wall:.0f} s wall, {cpu:.0f} s CPU")
        if reversals:
            # The Icarus shim cannot take back logic time when ngspice rejects a step; it goes on
            # from the later time, which moves a logic event by at most that step.
            self.log(f"{name}: {reversals} rejected steps reached the logic after it had moved on")
        return folder

    def submit(self, name, text, **options):
        return self.pool.submit(self.run, name, text, **options)

    def total(self):
        return sum(self.cpu.values())

    def report(self, started):
        self.log("CPU by run: " + ", ".join(f"{name} {cpu:.0f} s" for name, cpu in self.cpu.items())
                 + f"; {self.total() / 60:.1f} min of ngspice CPU, {(time.time() - started) / 60:.1f} min wall")


def run(name, body, parallel=1, folders=True, errors=(), nice=BESIDE_LOOP):
    """Run a command bench's body(env, runner) at signoff's corner; a failure stops every run and exits."""
    env = environment(name)
    runner = Runner(env, name, parallel, folders, nice)
    try:
        body(env, runner)
    except (RuntimeError, measure.MeasureError, tuning.TuningError) + tuple(errors) as error:
        runner.stop()
        sys.exit(f"{name}: {error}")
    runner.pool.shutdown()
