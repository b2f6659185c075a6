# The loop's phase and frequency steps on the ngspice model, against the transistors

"""Per-cycle responses of the closed loop and the model's runs that copy a transistor run's start.

The transistor side comes from the loop bench's records (`benches/loop.py`): the phase step starts in
lock at N = 16 with the reference 0.5 ns late, and the frequency step starts in lock at N = 16 with the
word stepped to 15.96 half a period after the first comparison. `run_model` runs `model/loop_model.sp`
through the same start: the filter preset where the transistors' was, the oscillator law through the
transistors' free-running frequency there, the reference as late at the first comparison after the
logic has left reset, the detector released 12 ns after the reference edge before it, and the word
stepped at the same point of the reference cycle.

Responses are read at every comparison from the first one on: the phase error (divider edge less
ref_pfd edge, s) and the oscillator's mean frequency over each reference cycle (Hz), both from
edges. `difference_pct` is the largest difference of two responses as a share of the transistors'
peak.
"""

import math

import numpy as np
from scipy.optimize import curve_fit

from fnpll import bench, measure, modelcheck, spur

F_REF = 50e6
T_REF = 1 / F_REF
FRACTION_BITS = 20
THRESHOLD = 0.9

# The model's logic leaves reset, fills its ratio pipeline (8 divider cycles) and finishes the
# cancellation's channel factor for the starting word (17 cycles) by 400 ns
MODEL_FROM = 400e-9
MODEL_PROBE_STOP = 440e-9
# The detector is released 12 ns after the ref_pfd edge before the first comparison, both inputs low
RELEASE_BEFORE = 0.5 * T_REF - 2e-9
# The model's reference delay line (refdelay in model/behavioural.sp)
MODEL_REF_DELAY = 2.5e-9
# The ring's drift: a line through its edges over each 40 ns, every 10 ns (over 20 ns the edges' own
# timing scattered the frequency by up to 100 ppm at ff_cold)
DRIFT_WINDOW = 40e-9
DRIFT_STEP = 10e-9
# The model's steps: its own step limit and tolerance, as in the spur check. Now and then the
# transient stalls next to a logic event with "timestep too small"; the run is then repeated with
# the next step limit (doc/notes/model-step-stall.md).
MAX_STEPS = (5e-12, 4e-12, 10e-12)
OPTIONS = ("reltol=1e-5",)


class StepError(measure.MeasureError):
    pass


# Responses

def comparisons(ref_edges, div_edges, t_from, count):
    """The first `count` ref_pfd edges after t_from and the phase error at each (s, divider less reference)."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    div_edges = np.asarray(div_edges, dtype=float)
    compared = ref_edges[ref_edges > t_from][:count]
    if len(compared) < count:
        raise StepError(f"{len(compared)} comparisons after {t_from * 1e9:.2f} ns, need {count}")
    try:
        return compared, modelcheck.comparison_errors(compared, div_edges)
    except modelcheck.ModelCheckError as error:
        raise StepError(str(error)) from None


def cycle_frequencies(osc_edges, compared):
    """The oscillator's mean frequency (Hz) over each reference cycle between consecutive compared edges."""
    compared = np.asarray(compared, dtype=float)
    osc_edges = np.asarray(osc_edges, dtype=float)
    if len(osc_edges) < 2 or osc_edges[0] > compared[0] or osc_edges[-1] < compared[-1]:
        raise StepError("the oscillator's edges do not cover the compared cycles")
    _, frequency = measure.reference_cycle_frequency(osc_edges, compared)
    if len(frequency) != len(compared) - 1:
        raise StepError(f"{len(frequency)} cycle frequencies for {len(compared)} comparisons")
    return frequency


def difference_pct(model, transistors):
    """Largest |model - transistors| over the cycles both hold, in percent of the transistors' peak |response|."""
    model = np.asarray(model, dtype=float)
    transistors = np.asarray(transistors, dtype=float)
    if len(model) != len(transistors) or len(model) == 0:
        raise StepError(f"responses of {len(model)} and {len(transistors)} cycles")
    if not (np.all(np.isfinite(model)) and np.all(np.isfinite(transistors))):
        raise StepError("a response holds a value that is not finite")
    peak = float(np.max(np.abs(transistors)))
    if peak == 0:
        raise StepError("the transistors' response is zero everywhere")
    return 100.0 * float(np.max(np.abs(model - transistors))) / peak


# Model values

def pump_line(fit_high, fit_low):
    """ipump (A a code) and code_offset through the mean slopes of two fitted codes.

    The model's pump gives (code + 1 + code_offset) x ipump, so both fitted codes hold exactly.
    """
    if fit_high.code == fit_low.code:
        raise StepError("the pump line needs two different codes")
    ipump = (fit_high.slope - fit_low.slope) / (fit_high.code - fit_low.code)
    if not ipump > 0:
        raise StepError(f"the pump's slope falls from code {fit_low.code} to {fit_high.code}")
    return ipump, fit_high.slope / ipump - (fit_high.code + 1)


def model_values(fit_high, fit_low, flt, f_free, kvco, vctrl, gain, switch_resistance):
    """Values of model/loop_model.sp from the corner's fits, and the pump's extra instance values.

    The pump's sides, its charge at zero error and the DAC's unit come from the code that the run
    starts at (fit_high); the current of the other code from the line through both. The oscillator
    runs at f_free at vctrl with the gain kvco.
    """
    values = spur.model_values(fit_high, spur.Mismatch(np.ones(spur.UNITS), 1.0), flt, gain, f_free, kvco, vctrl,
                               switch_resistance)
    ipump, offset = pump_line(fit_high, fit_low)
    values["ipump"] = ipump
    step = ipump * (fit_high.code + 1 + offset)
    values["up_scale"] = fit_high.up / step
    values["dn_scale"] = fit_high.down / step
    return values, {"code_offset": offset, "qzero": fit_high.zero}


# The ring's own start-up drift

def free_running(edges, start, stop, window=DRIFT_WINDOW, step=DRIFT_STEP):
    """Frequency (Hz) of a free-running ring at times from start to stop: a line through its edges over each window."""
    edges = np.asarray(edges, dtype=float)
    times = np.arange(start, stop + 0.5 * step, step)
    if len(times) < 2 or edges[0] > times[0] - 0.5 * window or edges[-1] < times[-1] + 0.5 * window:
        raise StepError(f"the ring's edges do not cover {start * 1e9:.1f} to {stop * 1e9:.1f} ns")
    frequencies = []
    for time in times:
        inside = edges[(edges >= time - 0.5 * window) & (edges <= time + 0.5 * window)]
        if len(inside) < 4:
            raise StepError(f"{len(inside)} ring edges about {time * 1e9:.1f} ns")
        frequencies.append(np.polyfit(inside, np.arange(len(inside), dtype=float), 1)[0])
    return times, np.array(frequencies)


def drift_points(times, frequencies, t_from, kvco):
    """Times after t_from (s) and the control voltage (V) that moves the model's law as the ring drifted since t_from."""
    times = np.asarray(times, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    after = times >= t_from
    if np.count_nonzero(after) < 2:
        raise StepError(f"no drift measured after {t_from * 1e9:.1f} ns")
    base = float(np.interp(t_from, times, frequencies))
    return times[after] - t_from, (frequencies[after] - base) / kvco


def drift_fit(points):
    """Two rising exponentials through the drift's points: (a1, tau1, a2, tau2, rms misfit), volts and seconds.

    A smooth law rather than a table, because a table's corners in the model's transient stall its
    event scheduler next to the logic.
    """
    offsets, volts = (np.asarray(values, dtype=float) for values in points)

    def law(u, a1, tau1, a2, tau2):
        return a1 * (1 - np.exp(-u / tau1)) + a2 * (1 - np.exp(-u / tau2))

    span = float(offsets[-1])
    start = (0.5 * volts[-1], 0.1 * span, 0.5 * volts[-1], span)
    try:
        found, _ = curve_fit(law, offsets, volts, p0=start, bounds=([-1, 1e-9, -1, 1e-9], [1, 1e-3, 1, 1e-3]),
                             maxfev=20000)
    except (RuntimeError, ValueError) as error:
        raise StepError(f"the drift's law does not fit: {error}") from None
    misfit = float(np.sqrt(np.mean((law(offsets, *found) - volts) ** 2)))
    return (*(float(value) for value in found), misfit)


def drift_source(fit, t_start):
    """The model deck's drift element: zero until t_start, then the fitted law from there."""
    a1, tau1, a2, tau2 = fit[:4]
    u = f"max(time - {t_start:.6e}, 0)"
    return (f"Bdrift vctrl_osc vctrl V={{{a1:.6e}*(1 - exp(-{u}/{tau1:.6e})) "
            f"+ {a2:.6e}*(1 - exp(-{u}/{tau2:.6e}))}}")


# Model runs

def _timing(compared, late):
    # Reference phase, release and the reference edge that the logic reads a step after
    tdiv0 = math.fmod(compared - late, T_REF)
    return tdiv0, compared - RELEASE_BEFORE, compared - MODEL_REF_DELAY


def run_model(runner, name, values, pump_extra, delays, word_before, word_after, late, step_at, cycles, log,
              drift=None):
    """The model's run through the transistor run's start; returns its edges and the compared time.

    delays holds the divider's latency ("divider") and the charge's delay behind the detector's
    edges ("detector"), both in s. drift, from drift_points, moves the oscillator's law from the
    first comparison on as the transistor ring drifted from the transistors' first comparison on.

    The reference reaches ref_pfd `late` (s) after the first divider edge after MODEL_FROM, the word
    steps from word_before to word_after `step_at` reference periods after the source edge of that
    comparison (None for no step), and the run goes on for `cycles` comparisons.
    """
    folder = runner.env["dir"] / name
    modelcheck.prepare_folder(folder)
    probe_folder = runner.env["dir"] / f"{name}_probe"
    modelcheck.copy_compiled(folder, probe_folder)
    n_before, frac_before = modelcheck.split_word(word_before)
    n_after, frac_after = modelcheck.split_word(word_after)
    word = n_before + frac_before / 2 ** FRACTION_BITS

    # Start the filter where the law meets f0, the transistors' free-running frequency at the preset
    voffset = (values["f0"] - word * F_REF) / values["kvco"]
    instances = {"Xpump": pump_extra, "Xdivider": {"latency": delays["divider"]}, "Xpfd": {"tclk": delays["detector"]}}
    changes = {"voffset": voffset, "n_step": n_before, "word_step": frac_before}

    # Open loop, the detector held off: the first divider edge after the logic's start
    text = modelcheck.fill_deck(word, values, True, 0.0, MODEL_PROBE_STOP, 0.0, MODEL_PROBE_STOP + 100e-9,
                                "probe.txt", MAX_STEPS[0], (), changes=changes, instances=instances)
    runner.run(f"{name}_probe", text)
    edges = modelcheck.probe_edges(probe_folder, "probe.txt", MODEL_FROM)
    if len(edges) == 0:
        raise StepError(f"{name}: the model's probe shows no divider edge after {MODEL_FROM * 1e9:.0f} ns")
    compared = float(edges[0]) + late
    tdiv0, release, ref_edge = _timing(compared, late)
    t_stop = compared + (cycles + 0.5) * T_REF
    changes.update({"tlate": late, "n_step": n_after, "word_step": frac_after,
                    "tstep": ref_edge + step_at * T_REF if step_at is not None else t_stop + 1e-6})
    log(f"{name}: model from the divider edge at {edges[0] * 1e9:.3f} ns, first comparison at {compared * 1e9:.3f} ns, "
        f"release at {release * 1e9:.3f} ns, filter preset {values['v0'] + (word * F_REF - values['f0']) / values['kvco'] + voffset:.4f} V")

    elements = {"Vdrift": drift_source(drift, compared)} if drift is not None else None
    for attempt, max_step in enumerate(MAX_STEPS, start=1):
        text = modelcheck.fill_deck(word, values, True, tdiv0, t_stop, 0.0, release, "record.txt", max_step, OPTIONS,
                                    changes=changes, instances=instances, elements=elements)
        try:
            runner.run(name, text)
            break
        except bench.SimulationError as error:
            if "timestep too small" not in str(error).lower() or attempt == len(MAX_STEPS):
                raise
            log(f"{name}: the transient stalled with a {max_step * 1e12:.0f} ps step limit; run again with "
                f"{MAX_STEPS[attempt] * 1e12:.0f} ps")
    data = measure.read_wrdata(folder / "record.txt", modelcheck.WAVES)
    result = {key: measure.rising_edges(data["time"], data[f"v({key})"], THRESHOLD) for key in ("outp", "div", "ref_pfd")}
    result["release"] = release
    return result
