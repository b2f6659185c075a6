# Standby droop deck tests

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "isolation.sp"
STUB = ROOT / "tests" / "cases" / "isolation_stub.sp"

C_OUT = 11e-12
C_C1 = 100e-12
OUT_LEAK = 1.1e-9
C1_LEAK = 20e-9
T_ENTRY = 40e-9
T_HOLD = 100e-6
T_WAKE = T_ENTRY + T_HOLD
T_RELEASE = T_WAKE + 240e-9
LEVELS = {"0p5": 0.5, "0p9": 0.9, "1p3": 1.3}


def bench_lines():
    # Take the deck's parameters, start levels and control block, not its circuit
    kept, inside, continued = [], False, False
    for line in BENCH.read_text().splitlines():
        if line.startswith(".control"):
            inside = True
        if inside:
            kept.append(line)
            inside = not line.startswith(".endc")
            continue
        if re.match(r"\.(param|csparam|option|ic)\b", line) or (continued and line.startswith("+")):
            kept.append(line)
            continued = True
        else:
            continued = False
    assert any(line.startswith(".endc") for line in kept), "no control block in the deck"
    return kept


def run_deck(tmp_path, out_null, c1_null, stub=None):
    stub = STUB.read_text() if stub is None else stub
    deck = ["* droop deck on the stand-in", stub, f".param out_null={out_null} c1_null={c1_null}"]
    deck += bench_lines() + [".end", ""]
    path = tmp_path / "deck.sp"
    path.write_text("\n".join(deck))
    done = subprocess.run(["ngspice", "-b", str(path)], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    log = done.stdout + done.stderr
    figures = {}
    for line in log.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if match:
            figures[match[1]] = float(match[2])
    print(f"out_null {out_null}, c1_null {c1_null}: " + ", ".join(f"{k} {v:g}" for k, v in figures.items() if "_" in k))
    return figures, log


def out_current(level, out_null):
    return OUT_LEAK * (level - out_null)


def c1_current(level, c1_null):
    return C1_LEAK * (level - c1_null)


def expected_droops(out_null, c1_null):
    droops = {}
    for tag, level in LEVELS.items():
        droops[f"droop_out_{tag}_mv"] = -out_current(level, out_null) * T_HOLD / C_OUT * 1e3
        droops[f"droop_vctrl_{tag}_mv"] = droops[f"droop_out_{tag}_mv"]
        droops[f"droop_c1_{tag}_mv"] = -c1_current(level, c1_null) * T_HOLD / C_C1 * 1e3
    return droops


@pytest.mark.parametrize("out_null, c1_null, worst_out, worst_c1", [(0.7, 1.1, "1p3", "0p5"), (1.1, 0.7, "0p5", "1p3")])
def test_droops_and_largest(tmp_path, out_null, c1_null, worst_out, worst_c1):
    figures, log = run_deck(tmp_path, out_null, c1_null)
    assert "rror" not in log

    expected = expected_droops(out_null, c1_null)
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, rel=2e-3, abs=1e-4), name
    assert figures["droop_out_mv"] == pytest.approx(abs(expected[f"droop_out_{worst_out}_mv"]), rel=2e-3)
    assert figures["droop_c1_mv"] == pytest.approx(abs(expected[f"droop_c1_{worst_c1}_mv"]), rel=2e-3)

    # A droop of either sign counts by its magnitude
    signs = {name: value > 0 for name, value in expected.items() if name.startswith("droop_out_")}
    assert set(signs.values()) == {True, False}


def test_wake_figures(tmp_path):
    out_null, c1_null = 0.7, 1.1
    figures, log = run_deck(tmp_path, out_null, c1_null)
    assert "rror" not in log

    for tag, level in LEVELS.items():
        i_out, i_c1 = out_current(level, out_null), c1_current(level, c1_null)
        wake_vctrl = -i_out * T_RELEASE / C_OUT
        # The start is held by the .ic through a conductance, so allow a microvolt
        assert figures[f"entry_out_{tag}_mv"] == pytest.approx(-i_out * (T_ENTRY + 1e-6) / C_OUT * 1e3, abs=1e-3)
        assert figures[f"entry_c1_{tag}_mv"] == pytest.approx(-i_c1 * (T_ENTRY + 1e-6) / C_C1 * 1e3, abs=1e-3)
        assert figures[f"wake_c1_{tag}_mv"] == pytest.approx(-i_c1 * T_RELEASE / C_C1 * 1e3, rel=2e-3, abs=1e-4)
        assert figures[f"wake_vctrl_{tag}_mv"] == pytest.approx(wake_vctrl * 1e3, rel=2e-3, abs=1e-4)

        # The stand-in's dump ramps from 0 at t_wake to the level over 500 ns
        assert figures[f"wake_dump_{tag}_mv"] == pytest.approx((level * 240 / 500 - level - wake_vctrl) * 1e3, abs=0.05)
        ready = (level - 0.01 + level * T_WAKE / 500e-9) / (level / 500e-9 + i_out / C_OUT)
        assert figures[f"pump_restart_{tag}_ns"] == pytest.approx((ready - T_WAKE) * 1e9, abs=0.5)


def test_missing_c1_node_fails(tmp_path):
    stub = STUB.read_text().replace("c1top", "c1plate")
    figures, log = run_deck(tmp_path, 0.7, 1.1, stub)
    assert "rror" in log
    assert not [name for name in figures if "droop" in name or "wake" in name]


def test_missing_dump_fails(tmp_path):
    stub = STUB.read_text().replace("Vdump dump 0", "Vdump drain 0")
    figures, log = run_deck(tmp_path, 0.7, 1.1, stub)
    assert "rror" in log
    assert not [name for name in figures if name.startswith("pump_restart") or name.startswith("wake_dump")]
    assert "droop_out_1p3_mv" in figures
