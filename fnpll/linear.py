# Linear phase-domain loop

import math
from dataclasses import dataclass
from functools import lru_cache

import control as ct
import numpy as np
from scipy.linalg import expm
from scipy.optimize import brentq, least_squares, minimize_scalar

from fnpll.measure import read_whole_text

F_REF = 50e6
GRID_POINTS = 4000
# Pade order for a loop delay in the continuous closed loop; exact to far below 1e-6 up to f_ref / 2
PADE_ORDER = 6
# Half power
HALF_POWER_DB = -20 * math.log10(math.sqrt(2))


class LinearError(ValueError):
    pass


def _positive(name, value):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise LinearError(f"{name} = {value!r} is not a number") from None
    if not math.isfinite(value) or value <= 0:
        raise LinearError(f"{name} = {value!r} must be positive and finite")
    return value


def _omega(f):
    f = np.asarray(f, dtype=float)
    if not np.all(np.isfinite(f)) or np.any(f <= 0):
        raise LinearError("frequencies must be positive and finite")
    return 2 * np.pi * f


@dataclass(frozen=True)
class Filter:
    """Third-order passive filter: C2 on out, R1 in series with C1, R3 to C3 at vctrl.

    Resistances in ohm, capacitances in farad.
    """

    r1: float
    c1: float
    c2: float
    r3: float
    c3: float

    def __post_init__(self):
        for name in ("r1", "c1", "c2", "r3", "c3"):
            object.__setattr__(self, name, _positive(name, getattr(self, name)))

    def zero_branch(self, s):
        """Impedance of R1 in series with C1, in ohm, at complex frequency s (rad/s)."""
        return self.r1 + 1 / (s * self.c1)

    def pole_branch(self, s):
        """Impedance of R3 in series with C3, in ohm."""
        return self.r3 + 1 / (s * self.c3)

    def admittance(self, s):
        """Admittance at out with vctrl unloaded, in siemens."""
        return s * self.c2 + 1 / self.zero_branch(s) + 1 / self.pole_branch(s)

    def impedance(self, s):
        """Impedance seen by the pump at out, in ohm."""
        return 1 / self.admittance(s)

    def transfer_function(self):
        """Voltage at vctrl per ampere into out as a python-control transfer function, in ohm.

        (1 + s R1 C1) / (s [C2 R1 C1 R3 C3 s^2 + (C2 (R1 C1 + R3 C3) + C1 R3 C3 + C3 R1 C1) s + C1 + C2 + C3])
        """
        r1, c1, c2, r3, c3 = self.r1, self.c1, self.c2, self.r3, self.c3
        return ct.tf([r1 * c1, 1.0], [c2 * r1 * c1 * r3 * c3, c2 * (r1 * c1 + r3 * c3) + c1 * r3 * c3 + c3 * r1 * c1,
                                      c1 + c2 + c3, 0.0])

    def transimpedance(self, s):
        """Voltage at vctrl per ampere into out, in ohm, at complex frequency s (rad/s)."""
        s = np.asarray(s, dtype=complex)
        return np.reshape(self.transfer_function()(s.ravel()), s.shape)

    def zero_hz(self):
        """Frequency of the zero R1 C1, in Hz."""
        return 1 / (2 * np.pi * self.r1 * self.c1)

    def poles_hz(self):
        """The two non-zero poles of the transimpedance, in Hz, lower first."""
        r1, c1, c2, r3, c3 = self.r1, self.c1, self.c2, self.r3, self.c3
        quadratic = [r1 * c1 * r3 * c3 * c2, r1 * c1 * (c2 + c3) + r3 * c3 * (c1 + c2), c1 + c2 + c3]
        return sorted(abs(root) / (2 * np.pi) for root in np.roots(quadratic))


@dataclass(frozen=True)
class Loop:
    """Type-II charge-pump loop.

    icp in A (the charge per second of phase error, so a pulsed fit goes here),
    kvco in Hz/V at the operating point, ratio the division N.f,
    f_ref in Hz, delay in s from the comparison to the pump's charge.
    """

    filter: Filter
    icp: float
    kvco: float
    ratio: float
    f_ref: float = F_REF
    delay: float = 0.0

    def __post_init__(self):
        if not isinstance(self.filter, Filter):
            raise LinearError(f"filter must be a Filter, not {type(self.filter).__name__}")
        for name in ("icp", "kvco", "ratio", "f_ref"):
            object.__setattr__(self, name, _positive(name, getattr(self, name)))
        delay = float(self.delay)
        if not math.isfinite(delay) or delay < 0:
            raise LinearError(f"delay = {self.delay!r} must be zero or positive")
        object.__setattr__(self, "delay", delay)

    @property
    def period(self):
        return 1 / self.f_ref

    def scaled(self, **changes):
        """The same loop with some fields replaced."""
        fields = dict(filter=self.filter, icp=self.icp, kvco=self.kvco, ratio=self.ratio,
                      f_ref=self.f_ref, delay=self.delay)
        fields.update(changes)
        return Loop(**fields)


# Continuous loop, on python-control

def open_loop_system(loop):
    """Continuous open loop Icp Z(s) KVCO / (N s) as a python-control transfer function, without the delay."""
    return ct.tf([loop.icp * loop.kvco / loop.ratio], [1.0, 0.0]) * loop.filter.transfer_function()


def closed_loop_system(loop, delay=None):
    """Continuous closed loop from reference phase to divided phase, the delay as a Pade approximant.

    delay in s defaults to the loop's own.
    """
    delay = loop.delay if delay is None else delay
    forward = open_loop_system(loop)
    if delay > 0:
        forward = forward * ct.tf(*ct.pade(delay, PADE_ORDER))
    return ct.feedback(forward, 1)


def _evaluate(system, s):
    s = np.asarray(s, dtype=complex)
    return np.reshape(system(s.ravel()), s.shape)


def open_loop(loop, f, delay=None):
    """Continuous open-loop gain Icp F(s) KVCO / (N s) e^(-s delay), dimensionless.

    f in Hz. delay in s defaults to the loop's own.
    """
    s = 1j * _omega(f)
    delay = loop.delay if delay is None else delay
    return _evaluate(open_loop_system(loop), s) * np.exp(-s * delay)


def continuous_closed_loop(loop, f, delay=None):
    """Continuous closed loop from reference phase to divided phase, dimensionless."""
    return _evaluate(closed_loop_system(loop, delay), 1j * _omega(f))


def _margins(loop):
    gain_margin, phase_margin, _, _, crossover, _ = ct.stability_margins(open_loop_system(loop))
    if not (np.isfinite(crossover) and crossover > 0):
        raise LinearError("open-loop gain never crosses 1")
    return float(crossover), float(phase_margin)


def crossover_hz(loop, delay=None):
    """Frequency in Hz where the continuous open-loop gain falls through 1 (a delay does not move it)."""
    return _margins(loop)[0] / (2 * np.pi)


def phase_margin_deg(loop, delay=None):
    """Phase margin in degrees at the continuous crossover, less the delay's lag there."""
    delay = loop.delay if delay is None else delay
    crossover, margin = _margins(loop)
    return margin - float(np.degrees(crossover * delay))


# Sampled loop

def _state_space(loop):
    # States: top of C1, out, vctrl (V) and divided phase (rad); input a charge at out (C)
    r1, c1, c2, r3, c3 = (loop.filter.r1, loop.filter.c1, loop.filter.c2,
                          loop.filter.r3, loop.filter.c3)
    gain = 2 * np.pi * loop.kvco / loop.ratio
    a = np.array([
        [-1 / (r1 * c1), 1 / (r1 * c1), 0, 0],
        [1 / (r1 * c2), -1 / (r1 * c2) - 1 / (r3 * c2), 1 / (r3 * c2), 0],
        [0, 1 / (r3 * c3), -1 / (r3 * c3), 0],
        [0, 0, gain, 0],
    ])
    charge = np.array([0, 1 / c2, 0, 0])
    phase = np.array([0, 0, 0, 1.0])
    return a, charge, phase


@lru_cache(maxsize=256)
def _sampled_matrices(loop):
    # One period of free evolution, and the charge's state one period after its comparison
    a, charge, phase = _state_space(loop)
    period = loop.period
    whole, part = divmod(loop.delay, period)
    step = expm(a * period)
    kick = expm(a * (period - part)) @ charge
    return step, kick, phase, int(whole)


def sampled_open_loop(loop, f):
    """Open-loop gain of the sampled loop at z = exp(j 2 pi f / f_ref), dimensionless.

    Impulse-invariant: the pump delivers Icp Tref / (2 pi) of charge per radian
    of reference phase error at each comparison, and the divided phase is read
    at the next ones. f in Hz, below f_ref / 2 for a meaningful answer.
    """
    omega = _omega(f)
    step, kick, phase, whole = _sampled_matrices(loop)
    charge_per_radian = loop.icp * loop.period / (2 * np.pi)
    z = np.exp(1j * omega * loop.period)
    points = np.atleast_1d(z)
    systems = points[:, None, None] * np.eye(len(step)) - step
    right = np.broadcast_to(kick.astype(complex)[:, None], (len(points), len(kick), 1))
    response = np.linalg.solve(systems, right)[:, :, 0] @ phase
    response = response * charge_per_radian * points ** (-whole)
    return response.reshape(np.shape(z))


def closed_loop(loop, f):
    """Sampled closed loop L / (1 + L) from reference phase to divided phase, dimensionless."""
    gain = sampled_open_loop(loop, f)
    return gain / (1 + gain)


def _frequency_grid(loop):
    return np.geomspace(1e3, 0.5 * loop.f_ref * (1 - 1e-6), GRID_POINTS)


def _worst_magnitude(response, loop):
    grid = _frequency_grid(loop)
    magnitude = np.abs(response(grid))
    index = int(np.argmax(magnitude))
    if index in (0, len(grid) - 1):
        return float(magnitude[index]), float(grid[index])
    low, high = np.log(grid[index - 1]), np.log(grid[index + 1])
    best = minimize_scalar(lambda log_f: -abs(response(np.exp(log_f))), bounds=(low, high),
                           method="bounded", options={"xatol": 1e-9})
    return float(-best.fun), float(np.exp(best.x))


def peaking_db(loop):
    """Closed-loop peaking of the sampled loop in dB over 0 to f_ref / 2, and its frequency in Hz."""
    magnitude, frequency = _worst_magnitude(lambda f: closed_loop(loop, f), loop)
    return 20 * np.log10(magnitude), frequency


def continuous_peaking_db(loop, delay=None):
    """Closed-loop peaking in dB of the continuous loop with a delay, and its frequency in Hz.

    The search runs to f_ref / 2. delay in s defaults to half a reference period.
    """
    delay = 0.5 * loop.period if delay is None else delay
    system = closed_loop_system(loop, delay)
    magnitude, frequency = _worst_magnitude(lambda f: _evaluate(system, 1j * _omega(f)), loop)
    return 20 * np.log10(magnitude), frequency


def _bandwidth(response, loop):
    # Half power, so 3.01 dB
    def excess(log_f):
        return 2 * np.log(abs(response(np.exp(log_f)))) + np.log(2)

    grid = _frequency_grid(loop)
    values = 2 * np.log(np.abs(response(grid))) + np.log(2)
    falls = np.nonzero((values[:-1] > 0) & (values[1:] <= 0))[0]
    if len(falls) == 0:
        raise LinearError("closed loop does not fall 3 dB below f_ref / 2")
    index = falls[0]
    return float(np.exp(brentq(excess, np.log(grid[index]), np.log(grid[index + 1]), xtol=1e-12)))


def bandwidth_hz(loop):
    """3 dB bandwidth of the sampled closed loop in Hz."""
    return _bandwidth(lambda f: closed_loop(loop, f), loop)


def continuous_bandwidth_hz(loop, delay=None):
    """3 dB bandwidth in Hz of the continuous closed loop, delay in s defaulting to half a period."""
    delay = 0.5 * loop.period if delay is None else delay
    bandwidth = float(ct.bandwidth(closed_loop_system(loop, delay), dbdrop=HALF_POWER_DB))
    if not (np.isfinite(bandwidth) and bandwidth > 0):
        raise LinearError("the continuous closed loop does not fall 3 dB")
    return bandwidth / (2 * np.pi)


# Time response of the sampled loop

def _simulate(loop, reference):
    step, kick, phase, whole = _sampled_matrices(loop)
    charge_per_radian = loop.icp * loop.period / (2 * np.pi)
    state = np.zeros(len(step))
    pending = [0.0] * whole
    divided = np.empty(len(reference))
    for index, target in enumerate(reference):
        divided[index] = phase @ state
        pending.append(charge_per_radian * (target - divided[index]))
        state = step @ state + kick * pending.pop(0)
    return divided


def frequency_step(loop, cycles):
    """Divided frequency per reference cycle after a unit step of the wanted frequency.

    Returns cycles values, the mean divided frequency of each reference period
    as a fraction of the step (1 when settled). A ratio step from N to N + dN
    leaves a relative frequency error of (dN / N) (1 - value).
    """
    cycles = int(cycles)
    if cycles < 2:
        raise LinearError("frequency_step needs two or more cycles")
    divided = _simulate(loop, np.arange(cycles + 1, dtype=float))
    return np.diff(divided)


def phase_step(loop, cycles):
    """Phase error at each comparison after a unit step of reference phase, in units of the step."""
    cycles = int(cycles)
    if cycles < 2:
        raise LinearError("phase_step needs two or more cycles")
    return 1 - _simulate(loop, np.ones(cycles))


def settling_time(loop, ratio_step, tolerance, cycles=2000):
    """Time in s after a ratio step until the frequency error stays within tolerance.

    ratio_step is dN (signed) and tolerance a fraction of the output frequency
    (100e-6 for 100 ppm), both on the frequency per reference period.
    """
    tolerance = _positive("tolerance", tolerance)
    error = np.abs(ratio_step / loop.ratio * (1 - frequency_step(loop, cycles)))
    outside = np.nonzero(error > tolerance)[0]
    if len(outside) == 0:
        return 0.0
    if outside[-1] == cycles - 1:
        raise LinearError(f"not settled to {tolerance:g} in {cycles} cycles")
    return float((outside[-1] + 1) * loop.period)


# Transfers to the output phase

# The sampled loop corrects what it reads at each comparison, and the noise
# injected between comparisons is not folded here, because the noise that
# matters lies well below f_ref / 2.

def _hybrid(loop, f):
    return open_loop(loop, f, delay=loop.delay) / (1 + sampled_open_loop(loop, f))


def reference_transfer(loop, f):
    """Output phase per reference phase, rad/rad (N at low offsets)."""
    return loop.ratio * _hybrid(loop, f)


def oscillator_transfer(loop, f):
    """Output phase per free-running oscillator phase, rad/rad (high-pass)."""
    return 1 - _hybrid(loop, f)


def pump_transfer(loop, f):
    """Output phase per ampere of current noise into out, rad/A."""
    s = 1j * _omega(f)
    free_running = 2 * np.pi * loop.kvco * loop.filter.transimpedance(s) / s
    return free_running * oscillator_transfer(loop, f)


def r1_transfer(loop, f):
    """Output phase per volt of noise in series with R1, rad/V."""
    s = 1j * _omega(f)
    return pump_transfer(loop, f) / loop.filter.zero_branch(s)


def r3_transfer(loop, f):
    """Output phase per volt of noise in series with R3, rad/V."""
    s = 1j * _omega(f)
    return pump_transfer(loop, f) * (s * loop.filter.c2 + 1 / loop.filter.zero_branch(s))


def worst_peaking(loops):
    """Highest sampled peaking in dB over several loops, and the index of that loop."""
    loops = list(loops)
    if not loops:
        raise LinearError("no loop to judge")
    peaks = [peaking_db(loop)[0] for loop in loops]
    index = int(np.argmax(peaks))
    return float(peaks[index]), index


# Fits from block benches

FILTER_SWEEP_COLUMNS = ["frequency", "admittance_re", "admittance_im", "transfer_re", "transfer_im"]


def read_filter_sweep(path):
    """Read the filter's AC sweep written by wrdata with wr_singlescale and wr_vecnames.

    Returns frequency in Hz, the admittance at out in S and the transfer from
    out to vctrl, both complex.
    """
    text = read_whole_text(path)
    lines = text.splitlines()
    header = [name.lower() for name in lines[0].split()]
    if header != FILTER_SWEEP_COLUMNS:
        raise LinearError(f"{path}: header {lines[0]!r}, expected {' '.join(FILTER_SWEEP_COLUMNS)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise LinearError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise LinearError(f"{path}:{number}: non-numeric field in {line.strip()!r}") from None
    if len(rows) < 20:
        raise LinearError(f"{path}: {len(rows)} points, a fit needs 20 or more")
    data = np.array(rows)
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) <= 0):
        raise LinearError(f"{path}: non-finite value or frequency not rising")
    return data[:, 0], data[:, 1] + 1j * data[:, 2], data[:, 3] + 1j * data[:, 4]


def _filter_residual(flt, frequency, admittance, transfer):
    s = 2j * np.pi * frequency
    model_transfer = 1 / (1 + s * flt.r3 * flt.c3)
    return np.concatenate([
        (flt.admittance(s) - admittance) / np.abs(admittance),
        (model_transfer - transfer) / np.abs(transfer),
    ])


def fit_filter(frequency, admittance, transfer):
    """Fit R1, C1, C2, R3 and C3 to the admittance at out (S) and the transfer to vctrl.

    Returns the Filter and the largest relative error of the fit over the sweep.
    """
    frequency = np.asarray(frequency, dtype=float)
    admittance = np.asarray(admittance, dtype=complex)
    transfer = np.asarray(transfer, dtype=complex)
    if not (len(frequency) == len(admittance) == len(transfer)) or len(frequency) < 20:
        raise LinearError("the filter fit needs 20 or more points of equal length")
    if np.any(np.abs(admittance) == 0) or np.any(np.abs(transfer) == 0):
        raise LinearError("the filter sweep holds a zero admittance or transfer")
    omega = 2 * np.pi * frequency

    # Start from the sweep's ends: total capacitance low, C2 and the two resistors high
    total = admittance[0].imag / omega[0]
    shunt = admittance[-1].imag / omega[-1]
    conductance = admittance[-1].real
    middle = (np.abs(transfer) > 0.2) & (np.abs(transfer) < 0.95)
    if total <= 0 or shunt <= 0 or conductance <= 0 or not np.any(middle):
        raise LinearError("the filter sweep does not look like a third-order filter")
    tau3 = float(np.median((1 / transfer[middle] - 1).imag / omega[middle]))
    if tau3 <= 0:
        raise LinearError("the transfer to vctrl does not fall with frequency")
    r = 2 / conductance
    start = np.log([r, max(total - shunt - tau3 / r, 1e-3 * total), shunt, r, tau3 / r])

    def residual(log_values):
        values = np.exp(log_values)
        flt = Filter(*values)
        error = _filter_residual(flt, frequency, admittance, transfer)
        return np.concatenate([error.real, error.imag])

    result = least_squares(residual, start, x_scale=1.0, xtol=1e-12, ftol=1e-12, max_nfev=2000)
    flt = Filter(*np.exp(result.x))
    worst = float(np.max(np.abs(_filter_residual(flt, frequency, admittance, transfer))))
    return flt, worst


def pump_current_for_code(fits, code):
    """Pump current in A at code, on the line through (code + 1) of the fitted codes.

    fits maps two or more codes to a fit with a current in A (fnpll.pulsed.CodeFit).
    """
    if len(fits) < 2:
        raise LinearError("pump current needs fits at two or more codes")
    steps = np.array([key + 1 for key in fits], dtype=float)
    currents = np.array([fits[key].current for key in fits])
    slope, offset = np.polyfit(steps, currents, 1)
    return float(slope * (code + 1) + offset)


# Word and phase steps

def frequency_error(loop, ratio_step, cycles):
    """Relative frequency error of each reference period after a ratio step dN (signed).

    The error is the output less its new target, as a fraction of the output
    frequency, so a step up starts negative.
    """
    return ratio_step / loop.ratio * (frequency_step(loop, cycles) - 1)


def _first_period_from(loop, time):
    time = float(time)
    if not math.isfinite(time) or time < 0:
        raise LinearError(f"time = {time!r} must be zero or positive and finite")
    return max(int(math.ceil(time / loop.period - 1e-9)) - 1, 0)


def error_after(loop, ratio_step, time, cycles=None):
    """Largest relative frequency error in magnitude over the reference periods
    that end at or after time (s) following a ratio step dN."""
    first = _first_period_from(loop, time)
    cycles = first + 1000 if cycles is None else int(cycles)
    if cycles <= first:
        raise LinearError(f"{cycles} cycles end before {time * 1e6:g} us")
    return float(np.max(np.abs(frequency_error(loop, ratio_step, cycles)[first:])))


def phase_step_frequency_error(loop, step_time, cycles):
    """Relative frequency error of each reference period after the reference
    moves late by step_time (s)."""
    cycles = int(cycles)
    if cycles < 2:
        raise LinearError("phase_step_frequency_error needs two or more cycles")
    divided = 1 - phase_step(loop, cycles + 1)
    return -step_time / loop.period * np.diff(divided)


def phase_settling_time(loop, step_time, tolerance, cycles=2000):
    """Time in s after a reference phase step of step_time (s) until the
    frequency error stays within tolerance (a fraction of the output frequency)."""
    tolerance = _positive("tolerance", tolerance)
    error = np.abs(phase_step_frequency_error(loop, step_time, cycles))
    outside = np.nonzero(error > tolerance)[0]
    if len(outside) == 0:
        return 0.0
    if outside[-1] == cycles - 1:
        raise LinearError(f"not settled to {tolerance:g} in {cycles} cycles")
    return float((outside[-1] + 1) * loop.period)


def spread_peaking_db(loop, scales=(0.75, 1.0, 1.25)):
    """Worst sampled peaking in dB with the pump current scaled by each of scales,
    and the scale where it occurs."""
    scales = [_positive("scale", scale) for scale in scales]
    if not scales:
        raise LinearError("no pump scale to judge")
    worst, index = worst_peaking(loop.scaled(icp=loop.icp * scale) for scale in scales)
    return worst, scales[index]


# Pump table register

TABLE_RATIOS = range(10, 17)


def pump_table_word(codes):
    """PUMP register value for the codes of N = 10 to 16, in that order."""
    codes = list(codes)
    if len(codes) != len(TABLE_RATIOS):
        raise LinearError(f"the pump table holds {len(TABLE_RATIOS)} codes, not {len(codes)}")
    word = 0
    for index, code in enumerate(codes):
        if code != int(code) or not 1 <= code <= 15:
            raise LinearError(f"pump code {code!r} for N = {TABLE_RATIOS[index]} is not 1 to 15")
        word |= int(code) << (4 * index)
    return word


def pump_table_codes(word):
    """Codes of N = 10 to 16 held in a PUMP register value."""
    word = int(word)
    if not 0 <= word < 1 << (4 * len(TABLE_RATIOS)):
        raise LinearError(f"PUMP value {word:#x} has bits above [27:0] set")
    codes = [(word >> (4 * index)) & 0xF for index in range(len(TABLE_RATIOS))]
    if 0 in codes:
        raise LinearError(f"PUMP value {word:#x} holds a zero entry, which the register refuses")
    return codes


def steadiest_code(figures, peaking_limit, error_limit):
    """Pump code with the lowest worst-corner peaking among those that hold both limits.

    figures maps each code to a list of (peaking in dB, error) pairs, one for
    each corner. A code holds when its worst peaking is at most peaking_limit
    and its worst error at most error_limit. A tie goes to the lower code.
    Returns None when no code holds.
    """
    if not figures:
        raise LinearError("no pump code to choose from")
    best, best_peaking = None, None
    for code in sorted(figures):
        pairs = list(figures[code])
        if not pairs:
            raise LinearError(f"pump code {code} has no corner")
        values = np.array(pairs, dtype=float)
        if values.ndim != 2 or values.shape[1] != 2 or not np.all(np.isfinite(values)):
            raise LinearError(f"pump code {code}: figures must be finite (peaking, error) pairs")
        peaking, error = np.max(values[:, 0]), np.max(values[:, 1])
        if peaking <= peaking_limit and error <= error_limit and (best is None or peaking < best_peaking):
            best, best_peaking = code, peaking
    return best


# Cancellation range

FRACTION_BITS = 20


def mash_phase_error(fraction, cycles):
    """Accumulated phase error of a MASH 1-1-1 on a 20-bit fraction word, in VCO
    periods, one value a cycle (the sum of y - f up to that cycle)."""
    fraction = int(fraction)
    cycles = int(cycles)
    full = 1 << FRACTION_BITS
    if not 0 <= fraction < full:
        raise LinearError(f"fraction {fraction} is not a 20-bit word")
    if cycles < 1:
        raise LinearError("mash_phase_error needs one or more cycles")
    sums = [0, 0, 0]
    carries = np.zeros((cycles, 3), dtype=np.int64)
    for n in range(cycles):
        value = fraction
        for stage in range(3):
            value = sums[stage] + value
            carries[n, stage] = value >> FRACTION_BITS
            sums[stage] = value & (full - 1)
            value = sums[stage]
    c1, c2, c3 = carries[:, 0], carries[:, 1], carries[:, 2]
    previous = np.concatenate([[0], c2[:-1]])
    third = c3 - 2 * np.concatenate([[0], c3[:-1]]) + np.concatenate([[0, 0], c3[:-2]])[:cycles]
    y = c1 + c2 - previous + third
    return np.cumsum(y) - np.arange(1, cycles + 1) * fraction / full


def clip_share(phase_error, scale, low=-15.0, high=15.0):
    """Share of cycles whose DAC code scale x phase_error falls outside low to high."""
    code = _positive("scale", scale) * np.asarray(phase_error, dtype=float)
    if code.size == 0 or not np.all(np.isfinite(code)):
        raise LinearError("phase_error must be a finite, non-empty sequence")
    return float(np.mean((code < low) | (code > high)))
