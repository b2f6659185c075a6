# System model helpers

import numpy as np
import pytest

from fnpll import measure, system

T_REF = system.T_REF


def table_of(bands=16):
    # Each band a parabola with known coefficients
    table = {}
    for band in range(bands):
        vctrl = np.array(system.POINTS)
        x = vctrl - 0.9
        table[band] = {"vctrl": vctrl, "f_hz": 400e6 + 40e6 * band + 150e6 * x + 20e6 * x ** 2}
    return table


def test_band_law_recovers_the_parabola():
    law = system.band_law(table_of())
    centre, slope, curvature = law[7]
    assert centre == pytest.approx(680e6)
    assert slope == pytest.approx(150e6)
    assert curvature == pytest.approx(20e6)


def test_law_continues_as_the_tangent_outside_the_window():
    law = system.band_law(table_of())
    # At 1.5 V: the parabola's value at 1.3 V plus its slope there times 0.2 V
    inside = 400e6 + 150e6 * 0.4 + 20e6 * 0.16
    slope = 150e6 + 2 * 20e6 * 0.4
    assert system.law_frequency(law, 0, 1.5) == pytest.approx(inside + slope * 0.2)
    assert system.law_frequency(law, 0, 0.9) == pytest.approx(400e6)


def test_law_vctrl_inverts_the_law():
    law = system.band_law(table_of())
    assert system.law_vctrl(law, 3, 520e6 + 150e6 * 0.1 + 20e6 * 0.01) == pytest.approx(1.0, abs=1e-9)
    with pytest.raises(system.SystemModelError):
        system.law_vctrl(law, 0, 5e9)


def test_band_law_needs_every_band():
    with pytest.raises(system.SystemModelError):
        system.band_law(table_of(15))


def test_law_source_picks_each_band_in_order():
    text = system.law_source(system.band_law(table_of()))
    line = next(line for line in text.splitlines() if line.startswith("Blaw_a"))
    values = [float(part.split(":")[0]) for part in line.split("?")[1:]]
    assert values == pytest.approx([0.4 + 0.04 * band for band in range(15)])
    assert line.rstrip("}").split(":")[-1].strip() == f"{1.0:.9g}"


def test_registers():
    assert system.word_register(10.02) == (10 << 20) | round(0.02 * 2 ** 20)
    assert system.mode_register(True, 5, 186) == 0x00BA_0155
    assert system.mode_register(False) == 177 << 16
    with pytest.raises(system.SystemModelError):
        system.mode_register(True, 16)


def run_of(frequency, running, stop=2e-6, step=0.25e-9):
    time = np.arange(0, stop + step / 2, step)
    return time, frequency(time) / 1e9, running(time)


def test_fitted_frequency_of_a_steady_oscillator():
    time, fctl, running = run_of(lambda t: np.full_like(t, 501e6), lambda t: np.ones_like(t, dtype=bool))
    edges, phase, ran = system.cycle_phase(time, fctl, running, 0, 2e-6)
    centres, frequency = system.fitted_frequency(edges, phase, ran)
    assert np.allclose(frequency, 501e6, rtol=1e-9)
    assert centres[0] == pytest.approx(200e-9)


def test_fitted_frequency_skips_a_stopped_ring():
    time, fctl, running = run_of(lambda t: np.full_like(t, 501e6), lambda t: (t < 0.6e-6) | (t > 1.0e-6))
    edges, phase, ran = system.cycle_phase(time, fctl, running, 0, 2e-6)
    centres, frequency = system.fitted_frequency(edges, phase, ran)
    assert not np.any((centres > 0.4e-6) & (centres < 1.2e-6))
    assert np.allclose(frequency, 501e6, rtol=1e-9)


def test_settle_after_finds_the_last_excursion():
    ends = np.arange(1, 21) * 0.1e-6
    errors = np.zeros(20)
    errors[4] = -150.0
    errors[2] = 300.0
    assert system.settle_after(ends, errors, 0.05e-6) == pytest.approx(0.55e-6)
    assert system.settle_after(ends, np.zeros(20), 0.05e-6) == pytest.approx(0.05e-6)


def test_settle_after_fails_while_still_off():
    ends = np.arange(1, 21) * 0.1e-6
    errors = np.zeros(20)
    errors[-1] = 101.0
    with pytest.raises(measure.MeasureError):
        system.settle_after(ends, errors, 0.0)


def test_read_figures(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("Circuit: x\ndroop_c1_0p5_mv = -1.25e-01\n  droop_out_mv = 3\nnoise = nan\n")
    figures = system.read_figures(path)
    assert figures["droop_c1_0p5_mv"] == pytest.approx(-0.125)
    assert figures["droop_out_mv"] == 3.0
    assert "noise" not in figures


@pytest.mark.parametrize("name, kept, aimed, remainder, reached", [
    ("largest |dphi|", -1.58, -1.58, 0.42, True),
    ("largest |dphi|", -0.58, -0.58, 0.42, False),
    ("largest |dphi|", 1.40, -1.58, 0.40, False),
    ("dphi near 0", 0.02, 0.02, 0.02, True),
    ("remainder near +0.5", 1.48, 1.48, 0.48, True),
    ("remainder near +0.5", -0.48, -0.48, -0.48, False),
    ("remainder near -0.5", -0.48, -0.48, -0.48, True),
])
def test_entry_aim(name, kept, aimed, remainder, reached):
    entry = system.Entry(0.0, 1e-6, 1.16e-6, kept, aimed, remainder)
    assert entry.aimed_reached(name) is reached


def synthetic_run(levels, events=(), stop=10e-6, step=10e-9):
    # A run with the named levels high over the given spans
    time = np.arange(0, stop + step / 2, step)
    waves = {wave: np.zeros_like(time) for wave in system.WAVES}
    for name, spans in levels.items():
        for start, end in spans:
            waves[f"v({name})"][(time >= start) & (time < end)] = 1.8
    return system.Run(time, waves, list(events))


def test_standby_entries_pair_each_request_with_its_isolation():
    run = synthetic_run({"asleep": [(1e-6, 2e-6), (5e-6, 6e-6)], "iso": [(1.1e-6, 2.3e-6), (5.1e-6, 6.2e-6)],
                         "mark0": [(1e-6, 4e-6)]},
                        [(2e-6, "case 0 wake"), (6e-6, "case 1 wake"),
                         (1.5e-6, "case 0 kept -1.580105 aimed -1.580105 remainder 0.419895, 7 divider edges"),
                         (5.5e-6, "case 1 kept 0.020000 aimed 0.020000 remainder 0.020000, 7 divider edges")])
    entries = system.standby_entries(run, 2)
    assert [entry.request for entry in entries] == pytest.approx([1e-6, 5e-6])
    assert [entry.wake for entry in entries] == pytest.approx([2e-6, 6e-6])
    assert [entry.isolated for entry in entries] == pytest.approx([1.2e-6, 1.1e-6])
    assert entries[0].kept == pytest.approx(-1.580105)
    assert entries[1].remainder == pytest.approx(0.02)


def test_standby_entries_fail_on_a_missing_wake():
    run = synthetic_run({"asleep": [(1e-6, 2e-6)], "iso": [(1.1e-6, 2.3e-6)], "mark0": [(1e-6, 4e-6)]},
                        [(1.5e-6, "case 0 kept 0.1 aimed 0.1 remainder 0.1, 7 divider edges")])
    with pytest.raises(measure.MeasureError):
        system.standby_entries(run, 1)


def test_coldstart_steps():
    run = synthetic_run({"bias_done": [(0.5e-6, 10e-6)], "search_busy": [(0.6e-6, 2.6e-6), (4e-6, 5e-6)],
                         "lock": [(3e-6, 10e-6)], "ready": [(8e-6, 10e-6)]})
    steps = system.coldstart_steps(run)
    assert steps.bias_ready == pytest.approx(0.5e-6)
    assert steps.first_search_end == pytest.approx(2.6e-6)
    described = steps.describe()
    assert described["band search 2 done after the bias wait"] == pytest.approx(4.5e-6)
    assert described["ready after the bias wait"] == pytest.approx(7.5e-6)
    with pytest.raises(measure.MeasureError):
        system.coldstart_steps(synthetic_run({"bias_done": [(0.5e-6, 10e-6)]}))


def write_record(path, rows):
    header = "time " + " ".join(system.WAVES)
    path.write_text(header + "\n" + "\n".join(" ".join(f"{value:.15e}" for value in row) for row in rows) + "\n")


def test_read_record_drops_a_repeated_time(tmp_path):
    path = tmp_path / "system.txt"
    width = len(system.WAVES)
    write_record(path, [[0.0] + [0.5] * width, [1e-9] + [0.6] * width, [1e-9] + [0.7] * width,
                        [2e-9] + [0.8] * width])
    waves = system.read_record(path)
    assert list(waves["time"]) == [0.0, 1e-9, 2e-9]
    assert list(waves["v(fctl)"]) == [0.5, 0.7, 0.8]


def test_read_record_fails_on_time_going_back_or_a_missing_wave(tmp_path):
    path = tmp_path / "system.txt"
    width = len(system.WAVES)
    write_record(path, [[0.0] + [0.5] * width, [2e-9] + [0.6] * width, [1e-9] + [0.7] * width])
    with pytest.raises(measure.MeasureError):
        system.read_record(path)
    path.write_text("time v(fctl)\n0 1\n1e-9 1\n")
    with pytest.raises(measure.MeasureError):
        system.read_record(path)


def port_figures(**changes):
    figures = {name: 100.0 + 10 * index for index, name in enumerate(system.PORT_FIGURES)}
    figures.update(changes)
    return figures


def test_port_delay_takes_the_buffers_apart_from_the_route():
    print("clk_ref's edges of 100 and 110 ps apart from six buffered edges of 120 to 170 ps")
    delay, route, edges = system.port_delay(port_figures())
    assert route == pytest.approx(105e-12)
    assert delay == pytest.approx(145e-12)
    assert edges["port_lock_win_fall_ps"] == pytest.approx(170e-12)


@pytest.mark.parametrize("name", ["port_clk_ref_rise_ps", "port_lock_dn_fall_ps"])
def test_port_delay_fails_on_a_missing_or_bad_edge(name):
    print(f"{name} missing or past 1 ns either way must raise")
    figures = port_figures()
    del figures[name]
    with pytest.raises(system.SystemModelError):
        system.port_delay(figures)
    for value in (-1500.0, 1500.0):
        with pytest.raises(system.SystemModelError):
            system.port_delay(port_figures(**{name: value}))


def test_port_delay_takes_a_route_just_below_zero_but_no_such_buffer():
    print("clk_ref's route may read -2 ps at the deck's step, a buffer may not")
    _, route, _ = system.port_delay(port_figures(port_clk_ref_rise_ps=-2.0, port_clk_ref_fall_ps=2.0))
    assert route == pytest.approx(0.0, abs=1e-15)
    with pytest.raises(system.SystemModelError):
        system.port_delay(port_figures(port_lock_up_rise_ps=-2.0))


def test_system_deck_takes_the_port_delay():
    print("the deck carries the port delay, and a delay of zero is refused")
    law = system.band_law(table_of())
    values = {key: 1e-12 for key in system.PUMP_KEYS + system.FILTER_KEYS}
    text = system.fill_deck(law, values, 1e-6, 0.9, port_delay=123e-12)
    assert ".param port_delay=1.23e-10" in text
    assert "Aport_in [win dn up] [din6 din5 din4] port_in" in text
    with pytest.raises(system.SystemModelError):
        system.fill_deck(law, values, 1e-6, 0.9, port_delay=0.0)
