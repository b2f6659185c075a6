# Reference ripple and spur tests

import numpy as np
import pytest

from fnpll.loopcheck import scan_paused_log
from fnpll.measure import MeasureError
from fnpll.refspur import (
    charge_ripple,
    harmonic_phasors,
    lock_offset,
    mean_cycle_charge,
    read_codes,
    read_load,
    sideband_dbc,
    worst_sideband,
)

F_REF = 50e6
T_REF = 1 / F_REF


def ripple_record(cycles=40, seed=1):
    """Uneven time points with 1 mV at 50 MHz, 0.3 mV at 150 MHz, a drift and an offset."""
    generator = np.random.default_rng(seed)
    steps = generator.uniform(5e-12, 60e-12, size=int(cycles * T_REF / 30e-12))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time <= cycles * T_REF]
    value = (0.9 + 2e3 * time + 1e-3 * np.sin(2 * np.pi * F_REF * time + 0.4)
             + 0.3e-3 * np.cos(2 * np.pi * 3 * F_REF * time))
    return time, value


# Harmonic amplitudes

def test_harmonics_of_a_known_ripple():
    time, value = ripple_record()
    start = 3.3e-9
    phasors = harmonic_phasors(time, value, F_REF, start, 32)
    amplitudes = np.abs(phasors)
    print("amplitudes in uV: " + " ".join(f"{a * 1e6:.3f}" for a in amplitudes))
    assert len(amplitudes) == 5
    assert amplitudes[0] == pytest.approx(1e-3, rel=1e-3)
    assert amplitudes[2] == pytest.approx(0.3e-3, rel=1e-3)
    assert max(amplitudes[1], amplitudes[3], amplitudes[4]) < 1e-6

    # sin(x + 0.4) is cos(x + 0.4 - pi/2), taken from the window's start
    expected = np.angle(np.exp(1j * (2 * np.pi * F_REF * start + 0.4 - np.pi / 2)))
    assert np.angle(phasors[0]) == pytest.approx(expected, abs=2e-3)
    assert np.angle(phasors[2]) == pytest.approx(np.angle(np.exp(6j * np.pi * F_REF * start)), abs=2e-3)


def test_harmonics_reject_a_window_past_the_record():
    time, value = ripple_record(cycles=20)
    with pytest.raises(MeasureError, match="outside the record"):
        harmonic_phasors(time, value, F_REF, 0.0, 32)


@pytest.mark.parametrize("damage", ["nan", "reversed", "short"])
def test_harmonics_reject_a_garbled_record(damage):
    time, value = ripple_record()
    if damage == "nan":
        value[100] = np.nan
    elif damage == "reversed":
        time[[100, 101]] = time[[101, 100]]
    else:
        time, value = time[:1], value[:1]
    with pytest.raises(MeasureError):
        harmonic_phasors(time, value, F_REF, 0.0, 2)


# Ripple of a charge a cycle

def test_charge_ripple_matches_an_rc_load():
    # 2 fC each cycle, 7 ns into the window, into 1 kOhm parallel with 10 pF, in steady state
    charge, resistance, capacitance, delay = 2e-15, 1e3, 10e-12, 7e-9
    tau = resistance * capacitance
    time = np.linspace(0, 24 * T_REF, 24 * 4000 + 1)
    since = np.mod(time - delay, T_REF)
    value = charge / capacitance * np.exp(-since / tau) / (1 - np.exp(-T_REF / tau))
    measured = harmonic_phasors(time, value, F_REF, 0.0, 24)
    omega = 2 * np.pi * F_REF * np.arange(1, 6)
    transfer = resistance / (1 + 1j * omega * tau)
    predicted = charge_ripple(charge, transfer, F_REF, delay)
    print("measured uV: " + " ".join(f"{v * 1e6:.3f}" for v in measured))
    print("predicted uV: " + " ".join(f"{v * 1e6:.3f}" for v in predicted))
    assert np.allclose(measured, predicted, rtol=0, atol=0.01 * np.abs(predicted[0]))

    # The same charge 3 ns later turns each harmonic by its own angle
    later = charge_ripple(charge, transfer, F_REF, delay + 3e-9)
    assert np.angle(later[0] / predicted[0]) == pytest.approx(-2 * np.pi * F_REF * 3e-9, abs=1e-9)
    assert np.allclose(charge_ripple(-charge, transfer, F_REF, delay), -predicted)


def test_charge_ripple_rejects_an_empty_transfer():
    with pytest.raises(MeasureError):
        charge_ripple(1e-15, [], F_REF, 0.0)


# Sideband levels

def test_sideband_of_one_millivolt():
    # 200 MHz/V and 1 mV give 200 kHz of deviation at 50 MHz: beta 4e-3, -53.98 dBc
    levels = sideband_dbc(200e6, [1e-3, 1e-3], F_REF)
    print(f"sidebands {levels[0]:.3f} and {levels[1]:.3f} dBc")
    assert levels[0] == pytest.approx(20 * np.log10(2e-3), abs=1e-6)
    assert levels[1] == pytest.approx(levels[0] - 20 * np.log10(2), abs=1e-6)


@pytest.mark.parametrize("kvco, amplitudes", [(0.0, [1e-3]), (200e6, []), (200e6, [0.0]), (200e6, [np.nan])])
def test_sideband_rejects_bad_input(kvco, amplitudes):
    with pytest.raises(MeasureError):
        sideband_dbc(kvco, amplitudes, F_REF)


@pytest.mark.parametrize("levels, expected", [([-70.0, -60.0, -80.0], (2, -60.0)), ([-60.0, -70.0, -80.0], (1, -60.0)),
                                              ([-80.0, -70.0, -60.0], (3, -60.0))])
def test_worst_sideband_in_any_order(levels, expected):
    assert worst_sideband(levels) == expected


def test_worst_sideband_rejects_empty():
    with pytest.raises(MeasureError):
        worst_sideband([])


# Net charge and lock phase

def test_mean_cycle_charge_of_a_staircase():
    # 5 fC at each comparison, 2.5 ns into every cycle
    time = np.linspace(0, 40 * T_REF, 40001)
    charge = 5e-15 * np.floor((time - 2.5e-9) / T_REF + 1)
    net = mean_cycle_charge(time, charge, 13e-9, 32, T_REF)
    print(f"net charge {net * 1e15:.4f} fC a cycle")
    assert net == pytest.approx(5e-15, rel=1e-6)
    assert mean_cycle_charge(time, -charge, 13e-9, 32, T_REF) == pytest.approx(-5e-15, rel=1e-6)


def test_mean_cycle_charge_rejects_part_cycles():
    time = np.linspace(0, 40 * T_REF, 401)
    with pytest.raises(MeasureError):
        mean_cycle_charge(time, np.zeros_like(time), 0.0, 2.5, T_REF)


def test_lock_offset_takes_out_the_divider_phase():
    reference = np.arange(8) * T_REF + 2.5e-9
    phase = np.array([-1.25, 1.0, -0.75, 0.5, -0.25, 0.0, -0.75, 1.5]) * 1.27e-9
    divider = reference + phase + 40e-12
    assert lock_offset(reference, divider, phase) == pytest.approx(40e-12, abs=1e-15)
    assert lock_offset(divider, reference, -phase) == pytest.approx(-40e-12, abs=1e-15)


def test_lock_offset_rejects_unequal_lists():
    with pytest.raises(MeasureError):
        lock_offset([1.0, 2.0], [1.0], [0.0])


# Load table

def load_rows(levels=(0.5, 0.9), harmonics=5):
    rows = []
    for level in levels:
        for k in range(1, harmonics + 1):
            rows.append(f"{level},{k * F_REF:g},{100 * level / k},{-300 * level / k},{30e-15 + 10e-15 * level:g}")
    return rows


def test_read_load(tmp_path):
    path = tmp_path / "load.csv"
    path.write_text("vctrl,f_hz,transfer_re,transfer_im,c_ring_f\n" + "\n".join(load_rows()[::-1]) + "\n")
    levels, capacitance, transfer = read_load(path, F_REF, 5)
    assert list(levels) == [0.5, 0.9]
    assert capacitance == pytest.approx([35e-15, 39e-15])
    assert transfer.shape == (2, 5)
    assert transfer[1, 1] == pytest.approx(45 - 135j)


@pytest.mark.parametrize("edit", ["missing", "text", "header", "one_level"])
def test_read_load_rejects_garbled_tables(tmp_path, edit):
    rows = load_rows()
    header = "vctrl,f_hz,transfer_re,transfer_im,c_ring_f"
    if edit == "missing":
        rows = rows[:-1]
    elif edit == "text":
        rows[3] = rows[3].replace("0.5,", "x,", 1)
    elif edit == "header":
        header = "vctrl,f_hz,transfer,c_ring_f"
    else:
        rows = load_rows(levels=(0.9,))
    path = tmp_path / "load.csv"
    path.write_text(header + "\n" + "\n".join(rows) + "\n")
    with pytest.raises(MeasureError):
        read_load(path, F_REF, 5)


# Logic log

def write_codes(path, rows, header="cycle edge_ns ratio phase units"):
    path.write_text(header + "\n" + "".join(" ".join(str(field) for field in row) + "\n" for row in rows))


def test_read_codes(tmp_path):
    path = tmp_path / "codes.txt"
    write_codes(path, [(1, 23.18, 15, 576730, 20), (2, 41.95, 16, -461360, 13)])
    codes = read_codes(path)
    assert list(codes["units"]) == [20, 13]
    assert codes["phase"][1] == -461360


@pytest.mark.parametrize("rows, header", [
    ([(1, 23.18, 15, 576730, 20), (3, 61.95, 16, -461360, 13)], "cycle edge_ns ratio phase units"),
    ([(1, 23.18, 15, 576730, 20), (2, 41.95, 16, "x", 13)], "cycle edge_ns ratio phase units"),
    ([(1, 23.18, 15, 576730, 40)], "cycle edge_ns ratio phase units"),
    ([(1, 23.18, 15, 576730, 20)], "cycle ratio phase units"),
    ([], "cycle edge_ns ratio phase units"),
])
def test_read_codes_rejects_garbled_logs(tmp_path, rows, header):
    path = tmp_path / "codes.txt"
    write_codes(path, rows, header)
    with pytest.raises(MeasureError):
        read_codes(path)


def test_read_codes_rejects_a_cut_file(tmp_path):
    path = tmp_path / "codes.txt"
    path.write_text("cycle edge_ns ratio phase units\n1 23.18 15 576730")
    with pytest.raises(MeasureError, match="truncated"):
        read_codes(path)
    with pytest.raises(MeasureError, match="no such file"):
        read_codes(tmp_path / "missing.txt")


# Paused transient log

PAUSED_LOG = """Note: Starting dynamic gmin stepping
Error: time reversal (1.025e-07->1.023891236e-07) in Icarus Shim VPI!
1 : condition met: stop  when time > 1.155e-07
doAnalyses: Too many iterations without convergence

tran simulation interrupted
 Reference value :  1.2e-07Error: time reversal (1.7e-07->1.69e-07) in Icarus Shim VPI!
2 : condition met: stop  when time > 1.755e-07
doAnalyses: pause requested

simulation interrupted
Note: Simulation executed from .control section
"""


def test_scan_paused_log():
    assert scan_paused_log(PAUSED_LOG, 2) == 2


@pytest.mark.parametrize("text, pauses", [
    (PAUSED_LOG, 3),
    (PAUSED_LOG, 1),
    (PAUSED_LOG.replace("Note: Simulation", "doAnalyses: TRAN: Timestep too small\nNote: Simulation"), 2),
    (PAUSED_LOG.replace("\nsimulation interrupted\n", "\n", 1), 2),
    (PAUSED_LOG + "Error: measure  t_pfd  (WHEN) : out of interval\n", 2),
    ("", 0),
])
def test_scan_paused_log_rejects_errors_and_lost_pauses(text, pauses):
    with pytest.raises(MeasureError):
        scan_paused_log(text, pauses)


# Pump side instance of the bench's decks

def bench_module():
    import importlib.util
    from pathlib import Path
    path = Path(__file__).resolve().parent.parent / "benches" / "refspur.py"
    spec = importlib.util.spec_from_file_location("refspur_bench", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def instance_nets(lines):
    # Ports of pll_pump against the nets of the written instance
    start = next(index for index, line in enumerate(lines) if line.startswith("Xpump"))
    fields = " ".join(line.lstrip("+") for line in lines[start:]).split()[1:-1]
    return fields


@pytest.mark.parametrize("nets", ["LOCK_NETS", "LOAD_NETS"])
def test_bias_enable_and_wen_have_their_own_tie_cells(nets, monkeypatch):
    from pathlib import Path
    monkeypatch.chdir(Path(__file__).resolve().parent.parent)
    bench = bench_module()
    lines = bench.pump_instance(getattr(bench, nets))
    print("\n".join(lines))
    ports = bench.subckt_ports(Path("spice/pll_analog.sp"), "pll_pump")
    wired = dict(zip(ports, instance_nets(lines)))
    assert wired["bias_en"] == "bias_en" and wired["wen"] == "wen"
    assert sum(net in ("bias_en", "wen") for net in wired.values()) == 2
    assert "Xtie_bias vdd 0 0 vdd vdd bias_en sky130_fd_sc_hd__buf_2" in lines
    assert "Xtie_wen vdd 0 0 vdd vdd wen sky130_fd_sc_hd__buf_2" in lines
    assert any(line.startswith(".nodeset") and "v(bias_en)" in line and "v(wen)" in line for line in lines)


def test_pump_instance_fails_on_an_undriven_port(monkeypatch):
    from pathlib import Path
    monkeypatch.chdir(Path(__file__).resolve().parent.parent)
    bench = bench_module()
    nets = dict(bench.LOCK_NETS)
    del nets["clear"]
    with pytest.raises(RuntimeError, match="clear"):
        bench.pump_instance(nets)
