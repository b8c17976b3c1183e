from pathlib import Path

import numpy as np

import int1_trim

ROOT = Path(__file__).resolve().parents[1]
ELEMENTS = 30
PERIOD = 125e-9
EDGE = 0.3e-9


def element_ports(prefix=""):
    return [f"{prefix}{kind}{k}" for kind in ("ep", "epb", "en", "enb") for k in range(1, ELEMENTS + 1)]


def supplies():
    return [
        "vdd vdd_source 0 {vdd}",
        "rdd vdd_source vdd 0.5",
        "vvrefp vrefp_source 0 0.85",
        "rvrefp vrefp_source vrefp 2",
        "vvrefn vrefn_source 0 0.35",
        "rvrefn vrefn_source vrefn 2",
        "vvcm vcm_source 0 0.6",
        "rvcm vcm_source vcm 10",
        "vvcmi vcmi_source 0 0.2",
        "rvcmi vcmi_source vcmi 10",
    ]


def held_gates():
    """Switch gates as dc sources, phase 2 to start with; the control block changes them per phase."""
    lines = []
    for name, level in (("ph1", "0"), ("ph1b", "{vdd}"), ("ph1d", "0"), ("ph1db", "{vdd}"), ("ph2", "{vdd}"),
                        ("ph2b", "0"), ("lck", "0")):
        lines += [f"v{name} {name}_source 0 {level}", f"r{name} {name}_source {name} 100"]
    lines += [
        "vrst rst_source 0 dc 0 pwl(0 {vdd} 50n {vdd} 50.3n 0)",
        "rrst rst_source rst 100",
        "vrstb rstb_source 0 dc {vdd} pwl(0 0 50n 0 50.3n {vdd})",
        "rrstb rstb_source rstb 100",
    ]
    return lines


def held_elements(code=15):
    """Element lines as dc sources, the first code elements on VREFP."""
    lines = []
    for k in range(1, ELEMENTS + 1):
        on = k <= code
        for kind, level in (("ep", on), ("epb", not on), ("en", not on), ("enb", on)):
            lines += [f"v{kind}{k} {kind}{k}_source 0 {'{vdd}' if level else '0'}",
                      f"r{kind}{k} {kind}{k}_source {kind}{k} 200"]
    return lines


def step_source(step, sign):
    if step is None:
        return ""
    time, level = step
    return f" pwl(0 0 {time:.6g} 0 {time + EDGE:.6g} {sign * level:.6g})"


def offset_sources(node_p, node_n, reference="vcmi"):
    """Half the differential input on one side and its negative on the other, for the output-range sweep."""
    return [f"voffp {node_p} {reference} dc 0", f"eoffn {node_n} {reference} {node_p} {reference} -1"]


def text(lines):
    return "\n".join(int1_trim.wrap(line, 110) for line in lines) + "\n"


def ota1_deck(header, netlist, vdd, step=None):
    """OTA1 in the first integrator with the second as load, loop opened by series sources at its inputs.

    step is (time, volts a side) for the slew-rate transient: the series sources step the amplifier's inputs
    apart inside the closed integration-phase loop.
    """
    ports = " ".join(element_ports())
    lines = [
        "OTA1 gain and noise in the first integrator",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'spice' / 'int1.sp'}",
        f".include {ROOT / 'spice' / 'int2.sp'}",
        f".param vdd={vdd}",
        "",
        "* supply, references and input",
        *supplies(),
        "vinp inps 0 0.6",
        "vinn inns 0 0.6",
        "rinp inps inp 100",
        "rinn inns inn 100",
        "",
        "* bias, the third output loaded like an amplifier",
        "xbias vdd 0 ibias ib2 ib3 bias",
        "rib3 vdd ib3 20k",
        "",
        *held_gates(),
        *held_elements(),
        "",
        "* trim word 0",
        "rtrim3 trim3 0 100",
        "rtrim2 trim2 0 100",
        "rtrim1 trim1 0 100",
        "rtrim0 trim0 0 100",
        "",
        "xint1 vdd 0 inp inn vrefp vrefn vcm vcmi v1p v1n vgp vgn ainp ainn ibias ph1 ph1b ph1d ph1db ph2 ph2b rst "
        f"rstb trim3 trim2 trim1 trim0 {ports} int1",
        f"xint2 vdd 0 v1p v1n vrefp vrefn vcm vcmi v2p v2n ib2 ph1 ph1b ph1d ph1db ph2 ph2b rst rstb {ports} int2",
        "ldcv2p vcmi xint2.vgp 1k",
        "ldcv2n vcmi xint2.vgn 1k",
        "",
        "* series sources at the amplifier inputs carry the test signal; the inputs take their dc through 1 MH",
        "* behind resistors that stay open through the settling transients",
        f"vtp vgn ainp dc 0 ac 0{step_source(step, 1)}",
        f"vtn vgp ainn dc 0 ac 0{step_source(step, -1)}",
        "rhp ainp hp 1e15",
        "rhn ainn hn 1e15",
        "lhp hp offp 1e6",
        "lhn hn offn 1e6",
        *offset_sources("offp", "offn"),
        "",
        "* common-mode feedback nodes keep the dc that the transient left there through 1 kH",
        "vholdcm holdcm_source 0 0.6",
        "lholdcm holdcm_source holdcm 1k",
        "rholdcm holdcm xint1.xota.sense 1e15",
        "vhold2 hold2_source 0 0.7",
        "lhold2 hold2_source hold2 1k",
        "rhold2 hold2 xint2.xota.cmc 1e15",
        "",
        "* an rppd alone, its noise checked against 4kTR",
        "vrcheck rcheck_source 0 dc 0.6 ac 0",
        "xrcheck rcheck_source rcheck 0 rppd w=0.5u l=38.5u b=0",
        "rcheckload rcheck 0 10k",
        "",
        ".options method=gear reltol=1e-4 rshunt=1e11",
        ".save v(v1p) v(v1n)" if step else "",
        ".end",
    ]
    return text(lines)


def ota2_deck(header, netlist, vdd, holds=None):
    """OTA2 in the second integrator with the residue stage and the flash as load.

    Without holds the deck is for the settling transient, with KLU. With the common-mode feedback nodes' held
    levels it is for .ac and .noise, without KLU, which breaks .noise.
    """
    hold = holds is not None
    levels = holds or (0.7, 0.7)
    ports = " ".join(element_ports())
    taps = " ".join(f"t{k}" for k in range(1, ELEMENTS + 1)) + " " + " ".join(f"tb{k}" for k in range(1, ELEMENTS + 1))
    lines = [
        "OTA2 gain and noise in the second integrator",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'spice' / 'int2.sp'}",
        f".include {ROOT / 'spice' / 'mdac.sp'}",
        f".include {ROOT / 'spice' / 'flash.sp'}",
        f".param vdd={vdd}",
        "",
        *supplies(),
        "",
        "* first integrator output, held at its common mode",
        "vv1p v1p_source 0 dc 0.6 ac 0",
        "rv1p v1p_source v1p 100",
        "vv1n v1n_source 0 dc 0.6 ac 0",
        "rv1n v1n_source v1n 100",
        "",
        *held_gates(),
        *held_elements(),
        "",
        "xbias vdd 0 iota1 iota2 imdac bias",
        f"xint2 vdd 0 v1p v1n vrefp vrefn vcm vcmi v2p v2n iota2 ph1 ph1b ph1d ph1db ph2 ph2b rst rstb {ports} int2",
        f"xmdac vdd 0 v2p v2n vrefp vrefn vcm vcmi resp resn imdac ph1 ph1b ph1d ph1db ph2 ph2b rst rstb {ports} mdac",
        "xbackp resp 0 cap_cmim w=18.2u l=18.2u",
        "xbackn resn 0 cap_cmim w=18.2u l=18.2u",
        "ldcvgp vcmi xmdac.vgp 1k",
        "ldcvgn vcmi xmdac.vgn 1k",
        "ldcsump vcmi xmdac.xarray.sump 1k",
        "ldcsumn vcmi xmdac.xarray.sumn 1k",
        f"xflash vdd 0 v2p v2n vrefp vrefn lck ph1 ph1b {taps} flash",
        "",
        "* amplifier inputs take their dc through 1 kH; the test sources reach them through 1 F once switched in",
        "lbreakp offp xint2.vgp 1k",
        "lbreakn offn xint2.vgn 1k",
        *offset_sources("offp", "offn"),
        "vtestp testp 0 dc 0 ac 0.5",
        "ctestp testp xint2.vgp 1e-18",
        "vtestn testn 0 dc 0 ac -0.5",
        "ctestn testn xint2.vgn 1e-18",
        "",
        f"vholdcm holdcm_source 0 {levels[0]:.9g}",
        "lholdcm holdcm_source holdcm 1k",
        f"rholdcm holdcm xint2.xota.cmc {1 if hold else 1e15:g}",
        f"vholdmd holdmd_source 0 {levels[1]:.9g}",
        "lholdmd holdmd_source holdmd 1k",
        f"rholdmd holdmd xmdac.xota.cmc {1 if hold else 1e15:g}",
        "",
        ".options method=gear reltol=1e-4 rshunt=1e9" + ("" if hold else " klu"),
        "" if hold else ".save v(v2p) v(v2n) v(xint2.xota.cmc) v(xmdac.xota.cmc)",
        ".end",
    ]
    return text(lines)


def pwl(times, values):
    return "pwl(" + " ".join(f"{t:.7g} {v:.6g}" for t, v in zip(times, values)) + ")"


def stepped(values, first, period, at):
    """A value a cycle, each set at `at` into the cycle before the one that uses it."""
    times, levels = [0.0], [values[0]]
    for k in range(1, len(values)):
        t = first + (k - 1) * period + at
        times += [t, t + 0.5e-9]
        levels += [values[k - 1], values[k]]
    return times, levels


def mdac_deck(header, netlist, vdd, codes, v2, reset_cycles):
    """Residue stage with a forced code and a stepped V2 a cycle, as mdac_range drives it."""
    cycles = len(codes)
    stop = cycles * PERIOD
    lines = [
        "Residue stage gain and range",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'spice' / 'mdac.sp'}",
        f".param vdd={vdd}",
        "",
        *supplies(),
        "",
        "* clocks, complements from their own sources",
    ]
    for name, on, off, delay, width in (("ph1", "{vdd}", "0", 0, 55e-9), ("ph1b", "0", "{vdd}", 0, 55e-9),
                                        ("ph1d", "{vdd}", "0", 0, 57e-9), ("ph1db", "0", "{vdd}", 0, 57e-9),
                                        ("ph2", "{vdd}", "0", 68e-9, 53e-9), ("ph2b", "0", "{vdd}", 68e-9, 53e-9),
                                        ("ph2d", "{vdd}", "0", 70e-9, 53e-9)):
        lines += [f"v{name} {name}_source 0 pulse({off} {on} {delay:.4g} {EDGE} {EDGE} {width - EDGE:.4g} {PERIOD})",
                  f"r{name} {name}_source {name} 100"]
    reset = reset_cycles * PERIOD - 2e-9
    lines += [
        f"vrst rst_source 0 pwl(0 {{vdd}} {reset:.6g} {{vdd}} {reset + EDGE:.6g} 0)",
        "rrst rst_source rst 100",
        f"vrstb rstb_source 0 pwl(0 0 {reset:.6g} 0 {reset + EDGE:.6g} {{vdd}})",
        "rrstb rstb_source rstb 100",
        "",
        "* quantizer input, set in phase 2 of the cycle before the one that samples it",
    ]
    t, v = stepped(0.6 + np.asarray(v2) / 2, 0.0, PERIOD, 90e-9)
    lines += [f"vv2p v2p_source 0 {pwl(t, v)}", "rv2p v2p_source v2p 100"]
    t, v = stepped(0.6 - np.asarray(v2) / 2, 0.0, PERIOD, 90e-9)
    lines += [f"vv2n v2n_source 0 {pwl(t, v)}", "rv2n v2n_source v2n 100", "",
              "* forced code, changed after the sample"]
    for k in range(1, ELEMENTS + 1):
        selected = np.array([1.0 if c >= k else 0.0 for c in codes]) * vdd
        t, v = stepped(selected, PERIOD, PERIOD, 60e-9)
        lines += [f"vs{k} s{k}_source 0 {pwl(t, v)}", f"rs{k} s{k}_source s{k} 200"]
        t, v = stepped(vdd - selected, PERIOD, PERIOD, 60e-9)
        lines += [f"vsb{k} sb{k}_source 0 {pwl(t, v)}", f"rsb{k} sb{k}_source sb{k} 200",
                  f"xdrv{k} vdd 0 s{k} sb{k} ph2d ep{k} epb{k} en{k} enb{k} dac_driver"]
    lines += [
        "",
        "xbias vdd 0 iota1 iota2 imdac bias",
        "xmdac vdd 0 v2p v2n vrefp vrefn vcm vcmi resp resn imdac ph1 ph1b ph1d ph1db ph2 ph2b rst rstb "
        + " ".join(element_ports()) + " mdac",
        "",
        "* back end, 0.5 pF a side",
        "xbackp resp 0 cap_cmim w=18.2u l=18.2u",
        "xbackn resn 0 cap_cmim w=18.2u l=18.2u",
        "",
        "* The run starts from all nodes at zero with reset held, because the operating point with every switch",
        "* open does not converge.",
        ".options method=trap reltol=1e-3 klu",
        ".save v(v2p) v(v2n) v(resp) v(resn)",
        ".end",
    ]
    return text(lines), stop


FLASH_CYCLE = 41e-9
FLASH_TRACK = 30e-9


def flash_deck(header, netlist, vdd, v2, common):
    """The flash level clocked by a decision every 41 ns; the search sets V2 while P1 tracks."""
    taps = " ".join(f"t{k}" for k in range(1, ELEMENTS + 1)) + " " + " ".join(f"tb{k}" for k in range(1, ELEMENTS + 1))
    lines = [
        "Flash thresholds at the corner",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'spice' / 'flash.sp'}",
        f".param vdd={vdd}",
        "",
        "vdd vdd_source 0 {vdd}",
        "rdd vdd_source vdd 0.5",
        "cdd vdd 0 1n",
        "vrefp vrefp_source 0 0.85",
        "rrefp vrefp_source vrefp 2",
        "crefp vrefp 0 100p",
        "vrefn vrefn_source 0 0.35",
        "rrefn vrefn_source vrefn 2",
        "crefn vrefn 0 100p",
        "",
        "* second integrator output, set by the search",
        f"vv2p v2p_source 0 {common + v2 / 2:.6f}",
        "rv2p v2p_source v2p 100",
        f"vv2n v2n_source 0 {common - v2 / 2:.6f}",
        "rv2n v2n_source v2n 100",
        "",
        "* residue stage's sampling capacitors, the other load on V2",
        "xloadp v2p 0 cap_cmim w=22.2u l=22.2u",
        "xloadn v2n 0 cap_cmim w=22.2u l=22.2u",
        "",
        "* P1 tracks for 30 ns, PL rises 3 ns after P1 falls and stays high for 8 ns",
        f"vp1 p1_source 0 pulse({{vdd}} 0 {FLASH_TRACK:.4g} {EDGE} {EDGE} {FLASH_CYCLE - FLASH_TRACK - EDGE:.4g} "
        f"{FLASH_CYCLE:.4g})",
        "rp1 p1_source p1 50",
        f"vpl pl_source 0 pulse(0 {{vdd}} {FLASH_TRACK + 3e-9:.4g} {EDGE} {EDGE} "
        f"{FLASH_CYCLE - FLASH_TRACK - 3e-9 - 2 * EDGE:.4g} {FLASH_CYCLE:.4g})",
        "rpl pl_source pl 50",
        "rp1d p1d 0 50",
        "rp2 p2 0 50",
        "rp2d p2d 0 50",
        "rrstn rstn vdd 50",
        "xclock vdd 0 p1 p1d p2 p2d pl rstn ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db lck lckb rst rstb clock_buffer",
        f"xflash vdd 0 v2p v2n vrefp vrefn lck ph1 ph1b {taps} flash",
        "",
        ".options method=trap reltol=1e-3 klu",
        ".save v(vdd) v(t1) v(tb1) v(t30) v(tb30)",
        ".end",
    ]
    return text(lines)
