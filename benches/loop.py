#!/usr/bin/env python3
# Closed-loop bench

import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT))

from fnpll import loopcheck, measure, tuning  # noqa: E402

F_REF = 50e6
T_REF = 1 / F_REF
WORD_START = 15.99
WORD_STEP = 15.97
WORD_TRANSISTOR = 16.0
REF_LATE = 0.5e-9
TRIM_GAIN = 177
MAX_STEP = 25e-12
RTL = ["mash111.sv", "cancel.sv", "aux_sdm2.sv", "dwa.sv", "pll_logic.sv", "pll_logic_ivl.sv"]

# Settling run
SETTLE_ALIGN_AFTER = 140e-9
SETTLE_PROBE_STOP = 200e-9
SETTLE_STEP_CYCLES = 55
SETTLE_AFTER_STEP = 1.9e-6
SETTLE_MAX_STEP = 1e-9

# Transistor run
TRANSISTOR_PROBE_REF = 2e-9
TRANSISTOR_PROBE_STOP = 27e-9
TRANSISTOR_CYCLES = 10
SIGN_THRESHOLD = 50e-12
C1_NOMINAL = 120e-12
C2_NOMINAL = 2.5e-12
SIGN_MARGIN = 0.5e-9
SIGN_SPAN = 12e-9


def log(message):
    print(f"loop: {message}", flush=True)


def environment():
    try:
        return {
            "header": os.environ["SIGNOFF_HEADER"],
            "netlist": os.environ["SIGNOFF_NETLIST"],
            "dir": Path(os.environ["SIGNOFF_DIR"]),
            "corner": os.environ["SIGNOFF_CORNER"],
            "vdd": float(os.environ["SIGNOFF_VDD"]),
        }
    except KeyError as missing:
        sys.exit(f"loop: {missing} is not set; run this bench through signoff")


def run_ngspice(env, name, text):
    # Run one deck and stop on any simulator error
    deck = env["dir"] / f"{name}.sp"
    deck.write_text(text)
    before = os.times()
    wall = time.time()
    with open(env["dir"] / f"{name}.log", "w") as output:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=env["dir"],
                                stdout=output, stderr=subprocess.STDOUT)
    after = os.times()
    text = (env["dir"] / f"{name}.log").read_text(errors="replace")
    reversals = len(re.findall(r"^Error: time reversal .* in Icarus Shim", text, re.MULTILINE))
    failed = re.search(r"^(Error(?!: time reversal .* in Icarus Shim)|.*simulation interrupted|.*Timestep too small)",
                       text, re.MULTILINE)
    if result.returncode != 0 or failed:
        tail = "\n".join(text.splitlines()[-30:])
        sys.exit(f"loop: ngspice failed on {deck.name} (exit {result.returncode})\n{tail}")
    cpu = (after.children_user + after.children_system) - (before.children_user + before.children_system)
    log(f"{name}: {time.time() - wall:.0f} s wall, {cpu:.0f} s CPU")
    if reversals:
        # The Icarus shim cannot take back logic time when ngspice rejects a step; it goes on
        # from the later time, which moves a logic event by at most that step.
        log(f"{name}: {reversals} rejected steps reached the logic after it had moved on")
    return cpu


def compile_logic(env):
    # Compile the logic for d_cosim; the path stays lower case in the run folder
    target = env["dir"] / "pll_logic.vvp"
    sources = [str(ROOT / "rtl" / name) for name in RTL]
    subprocess.run(["iverilog", "-g2012", "-s", "pll_logic_ivl", "-o", str(target)] + sources, check=True)
    return target.name


def oscillator_table(env):
    # Sweep the bands at this corner with the oscillator bench's own deck
    body = [line for line in (ROOT / "benches" / "vco.sp").read_text().splitlines()[1:]
            if not line.lower().startswith(".include")]
    text = "\n".join(["* oscillator preset", f".include {env['header']}",
                      f".include {env['netlist']}"] + body) + "\n"
    cpu = run_ngspice(env, "preset", text)
    return tuning.read_table(env["dir"] / "tuning.csv"), cpu


def word_bits(word):
    n_int = int(word)
    frac = int(round((word - n_int) * 2 ** 20))
    return n_int, frac


def logic_inputs(vdd, word_before, word_after, t_step):
    # Word, trim gain and band inputs of the logic as levels into adc_bridge
    n_before, f_before = word_bits(word_before)
    n_after, f_after = word_bits(word_after)
    bits = {}
    for index in range(5):
        bits[4 + index] = ((n_before >> index) & 1, (n_after >> index) & 1)
    for index in range(20):
        bits[9 + index] = ((f_before >> index) & 1, (f_after >> index) & 1)
    for index in range(8):
        level = (TRIM_GAIN >> index) & 1
        bits[29 + index] = (level, level)
    lines = []
    for index in range(4, 48):
        before, after = bits.get(index, (0, 0))
        if before == after:
            lines.append(f"Vdin{index} din_a{index} 0 {before * vdd}")
        else:
            lines.append(f"Vdin{index} din_a{index} 0 pwl(0 {before * vdd} {t_step!r} {before * vdd} "
                         f"{t_step + 100e-12!r} {after * vdd})")
    return lines


def logic_lines(vdd, vvp):
    # Logic through d_cosim, its outputs through kit buffers
    analog_in = " ".join(["div", "ref_in", "rst_a", "cancel_a"] + [f"din_a{i}" for i in range(4, 48)])
    din = " ".join(f"din{i}" for i in range(48))
    dout = " ".join(f"dout{i}" for i in range(48))
    logic_out = " ".join(f"lg{i}" for i in range(48))

    # The shim takes each port's highest bit first
    order = list(range(31, -1, -1)) + list(range(47, 31, -1))
    din_ports = " ".join(f"din{i}" for i in order)
    dout_ports = " ".join(f"dout{i}" for i in order)

    lines = [
        ".model to_logic adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=5p fall_delay=5p)",
        ".model from_logic dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} input_load=1f "
        "t_rise=50p t_fall=50p)",
        f'.model logic d_cosim simulation="ivlng" sim_args=["{vvp}"] delay=10p',
        f"Ain [{analog_in}] [{din}] to_logic",
        f"Alogic [{din_ports}] [{dout_ports}] logic",
        f"Aout [{dout}] [{logic_out}] from_logic",
        f"Vrst rst_src 0 pwl(0 0 2n 0 2.1n {vdd})",
        "Rrst rst_src rst_a 1k",
        f"Vcancel cancel_a 0 {vdd}",
    ]
    ports = [f"p{i}" for i in range(5)] + [f"en{i}" for i in range(32)] + [f"code{i}" for i in range(4)]
    for index, port in enumerate(ports):
        lines.append(f"Xlb_{port} lg{index} 0 0 vdd vdd {port} sky130_fd_sc_hd__buf_2")
    return lines


def common_lines(env, band, vctrl, t_ref0, t_release, top):
    vdd = env["vdd"]
    return [
        f".include {env['header']}",
        f".include {env['netlist']}",
        ".option method=trap klu",
        "",
        "* supplies: the IP apart from the bench's drivers",
        "Vip vdd 0 {vdd}",
        "Vbench vbench 0 {vdd}",
        "",
        "* reference through a 50 ohm source and a kit buffer",
        f"Vref ref_src 0 pulse(0 {vdd} {t_ref0!r} 100p 100p {T_REF / 2 - 100e-12!r} {T_REF!r})",
        "Rref ref_src ref_drv 50",
        "Xref_buf ref_drv 0 0 vbench vbench ref_in sky130_fd_sc_hd__buf_2",
        "",
        "* tie cells and bench-timed controls",
        "Xtie_hi vdd 0 0 vdd vdd on sky130_fd_sc_hd__buf_2",
        "Xtie_lo 0 0 0 vdd vdd off sky130_fd_sc_hd__buf_2",
        f"Vring ring_src 0 pwl(0 0 1n 0 1.1n {vdd})",
        "Xring_buf ring_src 0 0 vdd vdd ring_on sky130_fd_sc_hd__buf_2",
        f"Vrstb rstb_src 0 pwl(0 0 3n 0 3.1n {vdd})",
        "Xrstb_buf rstb_src 0 0 vdd vdd rstb sky130_fd_sc_hd__buf_2",
        f"Vclear clear_src 0 pwl(0 {vdd} {t_release!r} {vdd} {t_release + 100e-12!r} 0)",
        "Xclear_buf clear_src 0 0 vdd vdd clear sky130_fd_sc_hd__buf_2",
        "",
        "* band bits",
    ] + [
        f"Xlb_band{i} {'on' if (band >> i) & 1 else 'off'} 0 0 vdd vdd band{i} sky130_fd_sc_hd__buf_2"
        for i in range(4)
    ] + [
        "",
        "* preset control voltage",
        f".ic v({top}out)={vctrl:.4f} v({top}vctrl)={vctrl:.4f} v({top}xfilter.c1top)={vctrl:.4f} "
        f"v({top}xfilter.zero)={vctrl:.4f}",
        "",
    ]


def pump_side_lines():
    # Pump side on transistors, for the settling run
    return [
        "Xbias vdd 0 on ib_cp ib_dac ib_dly ib_vco ib_buf vmid bias",
        "Xrefdelay vdd 0 ref_in ib_dly ref_pfd win refdelay",
        "Xpfd vdd 0 ref_pfd div clear up upb dn dnb pfd",
        "Xcp vdd 0 ib_cp on code0 code1 code2 code3 vctrl psrc nsrc dump cp_bias",
        "Xdac vdd 0 up upb dn dnb win " + " ".join(f"en{i}" for i in range(32))
        + " ib_dac psrc nsrc dump out dac_array",
        "Xfilter vdd 0 out vctrl off on off vmid filter",
        "",
        "* wire loads on the long nets, as in the analog top",
        "Cw_div div 0 10f",
        "Cw_out out 0 20f",
        "Cw_win win 0 20f",
        "Cw_ref ref_pfd 0 10f",
        "",
    ]


def transistor_deck(env, vvp, band, vctrl, t_ref0, t_release, t_stop, output):
    vdd = env["vdd"]
    lines = ["* closed loop on transistors"]
    lines += common_lines(env, band, vctrl, t_ref0, t_release, "xpll.")
    lines += [
        f".include {ROOT / 'spice' / 'pll_analog.sp'}",
        "",
        "* every analog block on transistors",
        "Xpll vdd 0 ref_in clk_out div band0 band1 band2 band3 code0 code1 code2 code3 p0 p1 p2 p3 p4",
        "+ " + " ".join(f"en{i}" for i in range(32)),
        "+ on on ring_on on rstb clear off on off pll_analog",
        "Ctree clk_out 0 0.5p",
        "",
    ]
    lines += logic_lines(vdd, vvp)
    lines += logic_inputs(vdd, WORD_TRANSISTOR, WORD_TRANSISTOR, 1.0)
    lines += [
        "",
        ".control",
        "set num_threads=1",
        f"tran {MAX_STEP!r} {t_stop!r} 0 {MAX_STEP!r}",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        f"wrdata {output} v(xpll.outp) v(div) v(xpll.ref_pfd) v(ref_in) v(xpll.out) v(xpll.xfilter.c1top) "
        "v(xpll.up) v(xpll.dn) v(clear) i(vip)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def behavioural_blocks(curve, vdd):
    # Oscillator from the band's measured curve, divider counting its edges
    controls = " ".join(f"{value:.4f}" for value in curve["vctrl"])
    frequencies = " ".join(f"{value:.6e}" for value in curve["f_hz"])
    return [
        f".model ring_model d_osc(cntl_array=[{controls}] freq_array=[{frequencies}] duty_cycle=0.5 "
        "init_phase=0 rise_delay=1p fall_delay=1p)",
        "Aring vctrl vco_clk ring_model",
        "",
        "* divider: five-bit counter, ratio latched on its own output edge",
        f".model div_in adc_bridge(in_low={0.5 * vdd} in_high={0.5 * vdd} rise_delay=1p fall_delay=1p)",
        f".model div_out dac_bridge(out_low=0 out_high={vdd} out_undef={0.5 * vdd} input_load=1e-15 "
        "t_rise=30p t_fall=30p)",
        ".model div_ff d_dff(clk_delay=10p set_delay=10p reset_delay=10p rise_delay=1p fall_delay=1p ic=0)",
        ".model div_not d_inverter(rise_delay=2p fall_delay=2p input_load=1e-15)",
        ".model div_and d_and(rise_delay=2p fall_delay=2p input_load=1e-15)",
        ".model div_or d_or(rise_delay=2p fall_delay=2p input_load=1e-15)",
        ".model div_nor d_nor(rise_delay=2p fall_delay=2p input_load=1e-15)",
        ".model div_xor d_xor(rise_delay=2p fall_delay=2p input_load=1e-15)",
        ".model div_xnor d_xnor(rise_delay=2p fall_delay=2p input_load=1e-15)",
        "Aword [p0 p1 p2 p3 p4 rstb] [bd_w0 bd_w1 bd_w2 bd_w3 bd_w4 bd_run] div_in",
        "Areset bd_run bd_clear div_not",
        "Anot0 bd_c0 bd_inc0 div_not",
        "Axor1 [bd_c1 bd_c0] bd_inc1 div_xor",
        "Acarry2 [bd_c1 bd_c0] bd_k2 div_and",
        "Axor2 [bd_c2 bd_k2] bd_inc2 div_xor",
        "Acarry3 [bd_c2 bd_k2] bd_k3 div_and",
        "Axor3 [bd_c3 bd_k3] bd_inc3 div_xor",
        "Acarry4 [bd_c3 bd_k3] bd_k4 div_and",
        "Axor4 [bd_c4 bd_k4] bd_inc4 div_xor",
        "Aeq0 [bd_c0 bd_l0] bd_e0 div_xnor",
        "Aeq1 [bd_c1 bd_l1] bd_e1 div_xnor",
        "Aeq2 [bd_c2 bd_l2] bd_e2 div_xnor",
        "Aeq3 [bd_c3 bd_l3] bd_e3 div_xnor",
        "Aeq4 [bd_c4 bd_l4] bd_e4 div_xnor",
        "Aterm [bd_e0 bd_e1 bd_e2 bd_e3 bd_e4] bd_term div_and",
        "Ahold bd_term bd_hold div_not",
        "Anext0 [bd_term bd_inc0] bd_n0 div_or",
        "Anext1 [bd_hold bd_inc1] bd_n1 div_and",
        "Anext2 [bd_hold bd_inc2] bd_n2 div_and",
        "Anext3 [bd_hold bd_inc3] bd_n3 div_and",
        "Anext4 [bd_hold bd_inc4] bd_n4 div_and",
        "Ahigh [bd_n4 bd_n3 bd_n2] bd_low3 div_nor",
        "Alow [bd_n1 bd_n0] bd_some div_or",
        "Aset [bd_low3 bd_some] bd_high div_and",
    ] + [f"Acount{i} bd_n{i} vco_clk NULL bd_clear bd_c{i} NULL div_ff" for i in range(5)] + [
        "Aoutff bd_high vco_clk NULL bd_clear bd_q NULL div_ff",
    ] + [f"Alatch{i} bd_w{i} bd_q NULL bd_clear bd_l{i} NULL div_ff" for i in range(5)] + [
        "Adiv_out [bd_q] [div] div_out",
        "",
        "* divide the oscillator by 16 for the frequency measurement",
        ".model div_toggle d_tff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0)",
        "Aone bd_one_d div_high",
        ".model div_high d_pullup(load=1e-15)",
        "Atoggle1 bd_one_d vco_clk NULL NULL bd_half1 NULL div_toggle",
        "Atoggle2 bd_one_d bd_half1 NULL NULL bd_half2 NULL div_toggle",
        "Atoggle3 bd_one_d bd_half2 NULL NULL bd_half3 NULL div_toggle",
        "Atoggle4 bd_one_d bd_half3 NULL NULL bd_half4 NULL div_toggle",
        "Avco16 [bd_half4] [vco16] div_out",
        "Rvco16 vco16 0 100k",
    ]


def settling_deck(env, vvp, band, vctrl, curve, t_ref0, t_release, t_step, t_stop, output):
    vdd = env["vdd"]
    lines = ["* settling run: behavioural oscillator and divider, pump side on transistors"]
    lines += common_lines(env, band, vctrl, t_ref0, t_release, "")
    lines += pump_side_lines()
    lines += [
        "",
        "* Device bypass triples the speed here. It is left out of the decks with the ring,",
        "* where it kept the fastest bands from starting at ff_cold.",
        ".option bypass=1",
        "",
        "* behavioural oscillator and divider fitted at this corner",
    ]
    lines += behavioural_blocks(curve, vdd)
    lines += [
        "",
        "* bias outputs whose users are behavioural here",
        "XPvco ib_vco ib_vco vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=9.16 ps=9.16",
        "XPbuf ib_buf ib_buf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=9.16 ps=9.16",
        "",
    ]
    lines += logic_lines(vdd, vvp)
    lines += logic_inputs(vdd, WORD_START, WORD_STEP, t_step)
    lines += [
        "",
        ".control",
        "set num_threads=1",
        f"tran {MAX_STEP!r} {t_stop!r} 0 {SETTLE_MAX_STEP!r}",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        f"wrdata {output} v(vco16) v(div) v(ref_pfd) v(ref_in) v(vctrl)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def edges_of(data, name, vdd):
    return measure.rising_edges(data["time"], data[name], 0.5 * vdd)


def transistor_run(env, vvp, table):
    # Ten reference cycles on transistors alone, started in lock at integer N
    vdd = env["vdd"]
    band, vctrl = tuning.choose_band(table, WORD_TRANSISTOR * F_REF)
    log(f"transistor run: band {band}, vctrl {vctrl:.3f} V for {WORD_TRANSISTOR * F_REF / 1e6:.1f} MHz")

    # Find the divider edges and the reference path delay with the detector held clear
    probe = transistor_deck(env, vvp, band, vctrl, TRANSISTOR_PROBE_REF, 1.0, TRANSISTOR_PROBE_STOP,
                            "transistor_probe.txt")
    cpu = run_ngspice(env, "transistor_probe", probe)
    data = measure.read_wrdata(env["dir"] / "transistor_probe.txt", ["v(div)", "v(xpll.ref_pfd)"])
    div_edges = edges_of(data, "v(div)", vdd)
    pfd_edges = edges_of(data, "v(xpll.ref_pfd)", vdd)
    pfd_edges = pfd_edges[pfd_edges > TRANSISTOR_PROBE_REF + T_REF]
    if len(div_edges) < 2 or len(pfd_edges) < 1:
        sys.exit("loop: the transistor probe shows too few divider or ref_pfd edges")
    delay = float(pfd_edges[0] - TRANSISTOR_PROBE_REF - T_REF)
    log(f"divider edges {div_edges[0] * 1e9:.3f} and {div_edges[1] * 1e9:.3f} ns, "
        f"reference to ref_pfd {delay * 1e9:.3f} ns")

    # Compare from the second divider edge on, with the reference 0.5 ns late, and release the
    # detector while both of its inputs are low
    t_ref0 = float(div_edges[1] + REF_LATE - delay - T_REF)
    t_release = t_ref0 + delay + 0.5 * T_REF + 2e-9
    t_stop = t_ref0 + (TRANSISTOR_CYCLES + 1.5) * T_REF
    cpu += run_ngspice(env, "transistor", transistor_deck(env, vvp, band, vctrl, t_ref0, t_release, t_stop,
                                                          "transistor.txt"))
    data = measure.read_wrdata(env["dir"] / "transistor.txt",
                               ["v(xpll.outp)", "v(div)", "v(xpll.ref_pfd)", "v(xpll.out)",
                                "v(xpll.xfilter.c1top)", "i(vip)"])
    vco_edges = edges_of(data, "v(xpll.outp)", vdd)
    div_edges = edges_of(data, "v(div)", vdd)
    pfd_edges = edges_of(data, "v(xpll.ref_pfd)", vdd)

    # Count oscillator cycles in every divider cycle after the release
    counts = loopcheck.cycle_counts(vco_edges, div_edges, t_release)
    count_errors = loopcheck.count_errors(counts, int(WORD_TRANSISTOR), TRANSISTOR_CYCLES)
    log(f"oscillator cycles per divider cycle: {' '.join(str(count) for count in counts)}")

    # Check the sign of the charge that each comparison leaves on C2 and C1
    charge = C2_NOMINAL * data["v(xpll.out)"] + C1_NOMINAL * data["v(xpll.xfilter.c1top)"]
    compared = div_edges[div_edges > t_release]
    results = loopcheck.correction_signs(pfd_edges, compared, data["time"], charge, t_release, SIGN_THRESHOLD,
                                         span=SIGN_SPAN, lead=delay + SIGN_MARGIN)
    for reference, error, moved in results:
        log(f"comparison at {reference * 1e9:.2f} ns: divider {error * 1e12:+.0f} ps, "
            f"filter charge {moved * 1e15:+.1f} fC")
    if not results:
        sys.exit("loop: no comparison in the transistor run was large enough to show its sign")
    wrong_sign = loopcheck.wrong_signs(results)

    # Power over the last five reference cycles
    t_end = float(data["time"][-1])
    power = measure.mean_power_mw(data["time"], data["i(vip)"], vdd, t_end - 5 * T_REF, t_end)

    # Reference path delay in the running loop, for the settling run
    starts = t_ref0 + T_REF * np.round((pfd_edges - t_ref0) / T_REF - 0.25)
    running = float(np.median((pfd_edges - starts)[1:]))
    log(f"reference to ref_pfd in the running loop {running * 1e9:.3f} ns")
    return {"count_errors": count_errors, "wrong_sign": wrong_sign, "power": power,
            "delay": running, "cpu": cpu}


def settling_run(env, vvp, table, delay):
    # Phase step and word step with the behavioural oscillator and divider
    vdd = env["vdd"]
    band, vctrl = tuning.choose_band(table, WORD_START * F_REF)
    curve = table[band]
    log(f"settling run: band {band}, vctrl {vctrl:.3f} V for {WORD_START * F_REF / 1e6:.1f} MHz")

    # Find a divider edge after the logic's start-up, with no reference yet
    probe = settling_deck(env, vvp, band, vctrl, curve, 1.0, 1.0, 1.0, SETTLE_PROBE_STOP, "settling_probe.txt")
    cpu = run_ngspice(env, "settling_probe", probe)
    data = measure.read_wrdata(env["dir"] / "settling_probe.txt", ["v(div)"])
    div_edges = edges_of(data, "v(div)", vdd)
    later = div_edges[div_edges > SETTLE_ALIGN_AFTER]
    if len(later) < 1:
        sys.exit("loop: the settling probe shows no divider edge to align to")

    # The detector is released while both inputs are low; the next ref_pfd edge comes 0.5 ns late
    t_ref0 = float(later[0] + REF_LATE - delay - T_REF)
    t_release = t_ref0 + delay + 0.5 * T_REF + 2e-9
    t_step = t_ref0 + (SETTLE_STEP_CYCLES + 0.5) * T_REF
    t_stop = t_step + SETTLE_AFTER_STEP
    log(f"aligned to the divider edge at {later[0] * 1e9:.3f} ns, word step at {t_step * 1e6:.3f} us")
    cpu += run_ngspice(env, "settling", settling_deck(env, vvp, band, vctrl, curve,
                                                      t_ref0, t_release, t_step, t_stop, "settling.txt"))

    # Mean frequency over the last microsecond from the divided-by-16 oscillator
    data = measure.read_wrdata(env["dir"] / "settling.txt", ["v(vco16)"])
    edges = edges_of(data, "v(vco16)", vdd)
    error = measure.fitted_frequency_error_ppm(edges, WORD_STEP * F_REF, t_stop - 1e-6, t_stop,
                                               cycles_per_edge=16)
    return {"lock_ppm": error, "cpu": cpu}


def main():
    env = environment()
    log(f"corner {env['corner']}, {env['vdd']} V")
    vvp = compile_logic(env)
    table, preset_cpu = oscillator_table(env)

    transistors = transistor_run(env, vvp, table)
    settling = settling_run(env, vvp, table, transistors["delay"])

    log("lock_ppm comes from the settling run (behavioural oscillator and divider fitted at this corner, "
        "every other block on transistors, logic through d_cosim)")
    print(f"lock_ppm = {abs(settling['lock_ppm']):.3f}")
    log("power_mw, transistor_count_errors and transistor_wrong_sign come from ten reference cycles "
        "with every analog block on transistors")
    print(f"power_mw = {transistors['power']:.3f}")
    print(f"transistor_count_errors = {transistors['count_errors']}")
    print(f"transistor_wrong_sign = {transistors['wrong_sign']}")
    log(f"CPU: preset {preset_cpu:.0f} s, transistor run {transistors['cpu']:.0f} s, "
        f"settling run {settling['cpu']:.0f} s")


if __name__ == "__main__":
    main()
