# Bench environment

import os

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


NETLIST = """* cells of the corner
.subckt vco vdd vss ctrl out
.ends
.subckt BIAS vdd vss ib
.ends
"""


def corner(tmp_path):
    netlist = tmp_path / "cells.sp"
    netlist.write_text(NETLIST)
    run = tmp_path / "run"
    run.mkdir(exist_ok=True)
    return {"header": "/h.sp", "netlist": str(netlist), "dir": run}


def test_fill_deck_swaps_the_includes(tmp_path):
    deck = tmp_path / "probe.sp"
    deck.write_text("* Probe deck\n.include spice/vco.sp\n.INCLUDE spice/bias.sp\n"
                    ".include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice\n"
                    "R1 a 0 1k\n.end\n")
    env = corner(tmp_path)
    text = bench.fill_deck(env, deck)
    lines = text.splitlines()
    assert lines[:3] == ["* Probe deck", ".include /h.sp", f".include {env['netlist']}"]
    assert lines[3:] == ["R1 a 0 1k", ".end"]


def test_fill_deck_keeps_other_files(tmp_path, monkeypatch):
    # A project file that is no cell comes by its full path, a run-folder file as it stands
    monkeypatch.chdir(tmp_path)
    (tmp_path / "spice").mkdir()
    (tmp_path / "spice" / "pll_analog.sp").write_text("* top\n")
    deck = tmp_path / "probe.sp"
    deck.write_text("* Probe\n.include spice/pll_analog.sp\n.include steps.sp\n")
    text = bench.fill_deck(corner(tmp_path), deck, title="* renamed", extra=["/extra.sp"])
    lines = text.splitlines()
    assert lines[0] == "* renamed"
    assert lines[3:] == [".include /extra.sp", f".include {tmp_path / 'spice' / 'pll_analog.sp'}", ".include steps.sp"]


def test_fill_deck_fails_on_a_block_missing_from_the_netlist(tmp_path):
    deck = tmp_path / "probe.sp"
    deck.write_text("* Probe\n.include spice/vco.sp\n.include spice/pfd.sp\n")
    with pytest.raises(RuntimeError, match="spice/pfd.sp"):
        bench.fill_deck(corner(tmp_path), deck)


def test_fill_deck_fills_parameters_and_replaces_lines(tmp_path):
    deck = tmp_path / "probe.sp"
    deck.write_text("* Probe\n.param t_stop = 1n\n.model ring d_osc(cntl_array=[0]\n+ freq_array=[1])\n"
                    "Xpump a b\n+ c pump\nR1 a 0 1k\n")
    text = bench.fill_deck(corner(tmp_path), deck, {"t_stop": "5n"},
                           {"ring": ".model ring d_osc(cntl_array=[1] freq_array=[2])", "xpump": "Xpump a b c d pump"})
    body = text.splitlines()[3:]
    assert body == [".param t_stop = 5n", ".model ring d_osc(cntl_array=[1] freq_array=[2])", "Xpump a b c d pump",
                    "R1 a 0 1k"]


def test_fill_deck_fails_on_a_name_not_found(tmp_path):
    deck = tmp_path / "probe.sp"
    deck.write_text("* Probe\n.param t_stop = 1n\n")
    with pytest.raises(RuntimeError, match="t_start"):
        bench.fill_deck(corner(tmp_path), deck, {"t_start": "0"})
    with pytest.raises(RuntimeError, match="xpump"):
        bench.fill_deck(corner(tmp_path), deck, replace={"Xpump": "Xpump a pump"})


def fake_ngspice(tmp_path, monkeypatch, output, seconds=0):
    # A stand-in for ngspice on PATH that prints a log, waits and exits
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text("#!/bin/sh\ncat <<'EOF'\n" + output + f"EOF\nsleep {seconds}\n")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}:{os.environ['PATH']}")


def test_runner_runs_a_deck_in_its_folder(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "Circuit: probe\nv(out) = 1.0\n")
    runner = bench.Runner(corner(tmp_path), "probe")
    folder = runner.run("first", "* probe\n.end\n")
    assert folder == tmp_path / "run" / "first"
    assert (folder / "first.sp").read_text() == "* probe\n.end\n"
    assert "v(out) = 1.0" in (folder / "first.log").read_text()
    assert runner.cpu["first"] >= 0.0


def test_runner_fails_on_an_error_inside_a_line(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "step 3 done Error: no such vector v(x)\n")
    runner = bench.Runner(corner(tmp_path), "probe", folders=False)
    with pytest.raises(bench.SimulationError, match="no such vector"):
        runner.run("first", "* probe\n.end\n")


def test_runner_counts_the_shims_reversals(tmp_path, monkeypatch, capsys):
    fake_ngspice(tmp_path, monkeypatch, "ok Error: time reversal (1e-09->9e-10) in Icarus Shim VPI!\n")
    runner = bench.Runner(corner(tmp_path), "probe")
    runner.run("first", "* probe\n.end\n")
    assert "1 rejected steps" in capsys.readouterr().out


def test_runner_stops_a_false_start(tmp_path, monkeypatch):
    log = "Initial Transient Solution\n\nNode  Voltage\n----  -------\nvctrl  0.2\n\n"
    fake_ngspice(tmp_path, monkeypatch, log, seconds=30)

    def check(point):
        if point["v(vctrl)"][0] < 0.5:
            raise RuntimeError("vctrl low")

    runner = bench.Runner(corner(tmp_path), "probe")
    with pytest.raises(bench.FalseStart, match="vctrl low"):
        runner.run("first", "* probe\n.end\n", early_check=check)


def test_run_exits_with_the_bench_name_on_a_failure(tmp_path, monkeypatch):
    for name, value in CORNER.items():
        monkeypatch.setenv(name, value)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))

    def body(env, runner):
        assert runner.env is env
        raise RuntimeError("no lock")

    with pytest.raises(SystemExit, match="probe: no lock"):
        bench.run("probe", body)


def test_run_passes_other_errors_on(tmp_path, monkeypatch):
    for name, value in CORNER.items():
        monkeypatch.setenv(name, value)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))

    def body(env, runner):
        raise KeyError("band")

    with pytest.raises(KeyError):
        bench.run("probe", body)


def test_runner_lowers_the_priority_of_its_runs(tmp_path, monkeypatch):
    # The stand-in prints its own niceness, which `nice` gives without a command
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text("#!/bin/sh\necho niceness $(nice)\n")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}:{os.environ['PATH']}")
    base = os.nice(0)
    for nice in (bench.BESIDE_LOOP, 0):
        runner = bench.Runner(corner(tmp_path), "probe", nice=nice)
        log = runner.run(f"run{nice}", "* probe\n.end\n") / f"run{nice}.log"
        assert f"niceness {min(base + nice, 19)}" in log.read_text()
