# Logic code sequences from Icarus

import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from fnpll.measure import MeasureError

BENCH = Path("benches") / "logic_codes.sv"
RTL = [Path("rtl") / name for name in
       ("mash111.sv", "cancel.sv", "aux_sdm2.sv", "dwa.sv", "datapath.sv", "pll_datapath.sv")]
FRACTION_BITS = 20
UNITS = 32

ROW = re.compile(r"^(\d+) (\d+) (-?\d+) (\d+) ([0-9a-f]{8})$")


class SequenceError(MeasureError):
    pass


@dataclass(frozen=True)
class Sequence:
    """The logic's own sequence at one word, one entry a comparison.

    ratio is the ratio the divider ran in the cycle that ends at the comparison, phase the
    divider's phase error there in VCO periods (late positive), units the DAC units enabled
    for the comparison's window and enables the same units as a 32-bit mask.
    """

    word: float
    gain: int
    cancel: bool
    ratio: np.ndarray
    phase: np.ndarray
    units: np.ndarray
    enables: np.ndarray

    def unit_matrix(self):
        """Enabled units as a (cycles, 32) array of 0 and 1, unit 0 first."""
        return ((self.enables[:, None] >> np.arange(UNITS, dtype=np.uint64)) & 1).astype(float)


def split_word(word):
    """Integer part and 20-bit fraction of a word N.f, the fraction rounded to the nearest step."""
    n_int = int(np.floor(word))
    frac = int(round((word - n_int) * 2 ** FRACTION_BITS))
    if frac == 2 ** FRACTION_BITS:
        n_int, frac = n_int + 1, 0
    if not 7 <= n_int <= 19:
        raise SequenceError(f"N.f = {word} has an integer part outside 7 to 19")
    return n_int, frac


def exact_word(word):
    """The word that the logic runs, after the fraction is rounded to 20 bits."""
    n_int, frac = split_word(word)
    return n_int + frac / 2 ** FRACTION_BITS


def compile_logic(folder, root=None):
    """Compile the code bench with the datapath RTL into folder; returns the vvp file."""
    root = Path.cwd() if root is None else Path(root)
    target = Path(folder) / "logic_codes.vvp"
    sources = [str(root / BENCH)] + [str(root / name) for name in RTL]
    result = subprocess.run(["iverilog", "-g2012", "-s", "logic_codes", "-o", str(target)] + sources,
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise SequenceError(f"iverilog failed on the code bench\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return target


def parse(text, cycles, label="logic run"):
    """Rows of a code bench's output as (ratio, phase in VCO periods, units, enables).

    Every line after the header must be a row or the closing "done", the rows must number
    exactly cycles on consecutive cycles, and each row's units must be its enables' count.
    """
    lines = text.splitlines()
    if not lines or lines[0].split() != ["cycle", "ratio", "phase", "units", "enables"]:
        raise SequenceError(f"{label}: no header line")
    if "done" not in lines:
        raise SequenceError(f"{label}: the run did not finish")
    rows = []
    for number, line in enumerate(lines[1:lines.index("done")], start=2):
        match = ROW.match(line.strip())
        if not match:
            raise SequenceError(f"{label}:{number}: not a row: {line.strip()!r}")
        rows.append(match.groups())
    if len(rows) != cycles:
        raise SequenceError(f"{label}: {len(rows)} cycles, not {cycles}")
    numbers = np.array([int(row[0]) for row in rows])
    if np.any(np.diff(numbers) != 1):
        raise SequenceError(f"{label}: cycle numbers are not consecutive")
    ratio = np.array([int(row[1]) for row in rows], dtype=float)
    phase = np.array([int(row[2]) for row in rows], dtype=float) / 2 ** FRACTION_BITS
    units = np.array([int(row[3]) for row in rows], dtype=float)
    enables = np.array([int(row[4], 16) for row in rows], dtype=np.uint64)
    counts = np.array([bin(int(value)).count("1") for value in enables])
    if np.any(counts != units):
        raise SequenceError(f"{label}: a row's units differ from its enables")
    return ratio, phase, units, enables


def run(vvp, word, gain, cycles, cancel=True, record=None):
    """Run the compiled code bench at a word and trim gain (1/256); record keeps its output."""
    n_int, frac = split_word(word)
    if not 0 <= gain <= 255:
        raise SequenceError(f"gain {gain} is not an 8-bit code")
    command = ["vvp", "-n", str(vvp), f"+n={n_int}", f"+frac={frac}", f"+gain={gain}", f"+cycles={cycles}",
               f"+cancel={int(bool(cancel))}"]
    output = subprocess.run(command, capture_output=True, text=True)
    if record is not None:
        Path(record).write_text(output.stdout)
    label = f"logic at N.f = {word}, cancellation {'on' if cancel else 'off'}"
    if output.returncode != 0:
        raise SequenceError(f"{label} failed\n{output.stdout[-2000:]}{output.stderr[-2000:]}")
    ratio, phase, units, enables = parse(output.stdout, cycles, label)
    mean = float(np.mean(ratio))
    if abs(mean - exact_word(word)) > 8 / cycles:
        raise SequenceError(f"{label}: mean ratio {mean:.6f} is not the word")
    return Sequence(word, gain, bool(cancel), ratio, phase, units, enables)
