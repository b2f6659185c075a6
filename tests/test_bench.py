# Bench environment

import pytest

from fnpll import bench

CORNER = {
    "SIGNOFF_HEADER": "/tmp/header.sp",
    "SIGNOFF_NETLIST": "/tmp/cells.sp",
    "SIGNOFF_DIR": "/tmp/run",
    "SIGNOFF_CORNER": "ss_hot",
    "SIGNOFF_VDD": "1.71",
    "SIGNOFF_TEMP": "125",
}


def test_environment_reads_every_variable(monkeypatch):
    for name, value in CORNER.items():
        monkeypatch.setenv(name, value)
    env = bench.environment("probe")
    assert env["corner"] == "ss_hot"
    assert env["vdd"] == pytest.approx(1.71)
    assert env["temp"] == pytest.approx(125.0)
    assert str(env["dir"]) == "/tmp/run"


@pytest.mark.parametrize("missing", sorted(CORNER))
def test_environment_fails_on_a_missing_variable(monkeypatch, missing):
    for name, value in CORNER.items():
        monkeypatch.setenv(name, value)
    monkeypatch.delenv(missing)
    with pytest.raises(SystemExit, match=missing):
        bench.environment("probe")


def test_environment_fails_on_a_garbled_supply(monkeypatch):
    for name, value in CORNER.items():
        monkeypatch.setenv(name, value)
    monkeypatch.setenv("SIGNOFF_VDD", "1.8V")
    with pytest.raises(SystemExit, match="SIGNOFF_VDD"):
        bench.environment("probe")


def test_bench_deck_swaps_the_includes(tmp_path):
    deck = tmp_path / "probe.sp"
    deck.write_text("* Probe deck\n.include spice/vco.sp\n.INCLUDE spice/bias.sp\nR1 a 0 1k\n.end\n")
    text = bench.bench_deck({"header": "/h.sp", "netlist": "/n.sp"}, deck)
    lines = text.splitlines()
    assert lines[:3] == ["* Probe deck", ".include /h.sp", ".include /n.sp"]
    assert "spice/vco.sp" not in text and "spice/bias.sp" not in text
    assert lines[3:] == ["R1 a 0 1k", ".end"]
