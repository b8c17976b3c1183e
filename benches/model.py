import ctypes
import json
import os
import re
import sys
import time as clock
from dataclasses import replace
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
# the project's root replaces this file's folder on the path, so that `model` is the package and not this bench
sys.path[0] = str(ROOT)
sys.path.append(str(ROOT / "benches"))
sys.path.append(str(ROOT / "scripts"))
import int1_trim  # noqa: E402
import model_decks  # noqa: E402
from model import loop, loopbench, noise, parameters, settling  # noqa: E402

OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
FAILURES = ("timestep too small", "simulation(s) aborted", "error", "singular matrix", "no convergence")
AC_POINT = 1e3
INPUT_AMPLITUDE = 0.25
INPUT_FREQUENCY = 125e3
INPUT_PHASE = 30.0

# The bottom plates reach the references when P2D rises at 70 ns and the top plates open when P2 falls at 121 ns,
# so the integration has 51 ns of the 53 ns that P2 is high.
INTEGRATION_START = 70e-9
TOP_PLATES_OPEN = 121e-9
SLEW_STEP = (200e-9, 0.2)
SLEW_STOP = 240e-9
RANGE_FALL = 10.0


class Spice(int1_trim.Session):
    """libngspice with checks on every command and access to complex and noise vectors."""

    def __init__(self, log):
        super().__init__(log)
        self.lib.ngSpice_CurPlot.restype = ctypes.c_char_p
        self.lib.ngSpice_AllVecs.restype = ctypes.POINTER(ctypes.c_char_p)
        self.lib.ngSpice_AllVecs.argtypes = [ctypes.c_char_p]

    def run(self, cmd):
        out = self.command(cmd)
        bad = [line for line in out if any(f in line.lower() for f in FAILURES)
               and "warning" not in line.lower()]
        if bad:
            raise RuntimeError(f"'{cmd}' failed: {bad[0]}")
        return out

    def value(self, expression, name="probe"):
        self.run(f"let {name} = {expression}")
        info = self.lib.ngGet_Vec_Info(name.encode())
        if not info or not info.contents.real or info.contents.length < 1:
            raise RuntimeError(f"no value {name}")
        return float(info.contents.real[0])

    def complex(self, expression):
        self.run(f"let probe_re = real({expression})")
        self.run(f"let probe_im = imag({expression})")
        return self.vector("probe_re") + 1j * self.vector("probe_im")

    def frequency(self):
        self.run("let probe_f = real(frequency)")
        return self.vector("probe_f")

    def names(self):
        plot = self.lib.ngSpice_CurPlot()
        array = self.lib.ngSpice_AllVecs(plot)
        names, i = [], 0
        while array[i]:
            names.append(array[i].decode())
            i += 1
        return names

    def noise(self, cmd):
        """A noise analysis, leaving its spectral plot current."""
        self.run(cmd)
        integrated = self.lib.ngSpice_CurPlot().decode()
        match = re.fullmatch(r"noise(\d+)", integrated)
        if not match:
            raise RuntimeError(f"noise analysis left plot {integrated}")
        self.run(f"setplot noise{int(match.group(1)) - 1}")

    def last(self, node):
        return self.value(f"{node}[length({node}) - 1]")


def device_noise(spice, pattern):
    """Output noise density of each device (V/sqrt(Hz)) whose name matches, from the current spectral plot."""
    names = spice.names()
    known = set(names)
    totals = {}
    for name in names:
        if not name.startswith("onoise_") or name == "onoise_spectrum" or " " in name:
            continue
        if any(name[:i] in known for i, c in enumerate(name) if c == "_" and i > 7):
            continue
        device = name[len("onoise_"):]
        if re.search(pattern, device):
            totals[device] = spice.vector(name)
    if not totals:
        raise RuntimeError(f"no noise contribution from devices matching {pattern}")
    return totals


def integrate(frequency, density_squared):
    return float(np.trapezoid(density_squared, frequency))


def open_deck(spice, text, path):
    path.write_text(text)
    out = spice.command(f"source {path}")
    if any("error" in line.lower() for line in out):
        raise RuntimeError(f"{path.name} did not load: {[l for l in out if 'error' in l.lower()][0]}")


BREAKS = ("rholdcm", "rhold2", "rhp", "rhn")


def hold_and_release(spice, vdd, holds):
    """The feedback nodes keep the levels that the transient left, and the loop breaks close for .ac."""
    for source, node in holds:
        level = spice.last(f"v({node})")
        spice.run(f"alter {source} dc = {level:.9g}")
    for resistor in BREAKS:
        spice.run(f"alter {resistor} r = 1")
    spice.run("alter vrst dc = 0")
    spice.run(f"alter vrstb dc = {vdd}")


def hold_phase(spice, vdd):
    """Phase 1 on the held gates, every element open."""
    for name, level in (("ph1", vdd), ("ph1b", 0), ("ph1d", vdd), ("ph1db", 0), ("ph2", 0), ("ph2b", vdd)):
        spice.run(f"alter v{name} dc = {level}")
    for k in range(1, parameters.ELEMENTS + 1):
        for kind, level in (("ep", 0), ("epb", vdd), ("en", 0), ("enb", vdd)):
            spice.run(f"alter v{kind}{k} dc = {level}")


def first_amplifier(spice, folder, header, netlist, vdd, temp):
    """OTA1's gain, input capacitance, unity-gain frequency and noise in the first integrator."""
    open_deck(spice, model_decks.ota1_deck(header, netlist, vdd), folder / "ota1.sp")
    result = {}
    holds = [("vholdcm", "xint1.xota.sense"), ("vhold2", "xint2.xota.cmc")]

    # integration phase
    spice.run("tran 1n 400n")
    hold_and_release(spice, vdd, holds)
    spice.run("alter vtp ac = 0.5")
    spice.run("alter vtn ac = -0.5")
    spice.run(f"ac dec 10 {AC_POINT / 10:g} 3g")
    f = spice.frequency()
    gain = spice.complex("(v(v1p) - v(v1n)) / (v(ainp) - v(ainn))")
    loop = spice.complex("-(v(vgp) - v(vgn)) / (v(ainn) - v(ainp))")
    current = spice.complex("vtp#branch / (v(ainp) - v(ainn))")
    at = int(np.argmin(np.abs(f - AC_POINT)))
    result["ota1_gain"] = float(np.abs(gain[at]))
    result["ota1_loop_gain"] = float(np.real(loop[at]))
    result["ota1_input_capacitance"] = float(np.real(current[at] / (2j * np.pi * f[at])))
    result["ota1_unity_hz"] = crossing(f, np.abs(gain))
    result["ota1_loop_crossover_hz"] = crossing(f, np.abs(loop))
    result["ota1_phase_margin_deg"] = phase_margin(f, loop, result["ota1_loop_crossover_hz"])
    spice.run("alter vtp ac = 0")
    spice.run("alter vtn ac = 0")
    low, high = output_range(spice, "v(ainp) - v(ainn)", "v(v1p) - v(v1n)", result["ota1_gain"])
    result["v1_range"] = [low, high]

    # The sampling capacitors' top plates take the amplifier's noise charge with them when phase 2 ends, so the
    # noise left on the first integrator, referred to its input, is that of the top plates, which the top-plate
    # switches filter.
    spice.run("alter vtp ac = 1")
    spice.run("alter vtn ac = 0")
    spice.noise("noise v(xint1.xarray.topp, xint1.xarray.topn) vtp dec 10 1k 10g 1")
    f = spice.vector("frequency")
    ota = device_noise(spice, r"^n\.xint1\.xota\.")
    total_ota = sum(v ** 2 for v in ota.values())
    result["ota1_noise_variance"] = integrate(f, total_ota)
    spectra = {"ota1": noise.Density(f, total_ota)}
    np.savez(folder / "ota1_noise.npz", frequency=f, devices=np.array(sorted(ota)),
             density=np.array([ota[k] for k in sorted(ota)]))
    rppd = {k: v for k, v in ota.items() if re.search(r"\.xr(z)?\d+\.", k)}
    result["ota1_rppd_noise_variance"] = integrate(f, sum(v ** 2 for v in rppd.values())) if rppd else 0.0
    if len(rppd) != 4 or not all(integrate(f, v ** 2) > 0 for v in rppd.values()):
        raise RuntimeError(f"OTA1's rppd resistors make no noise in .noise ({sorted(rppd)})")
    transfer = spice.vector("inoise_spectrum") / spice.vector("onoise_spectrum")
    at = int(np.argmin(np.abs(f - 1e6)))
    result["ota1_input_noise_nv"] = float(np.sqrt(total_ota[at]) * transfer[at] * 1e9)
    band = f <= 500e3
    result["ota1_inband_noise_variance"] = integrate(f[band], (total_ota * transfer ** 2)[band])

    # an rppd alone against 4kTR
    spice.noise("noise v(rcheck) vrcheck dec 10 1k 1meg 1")
    alone = device_noise(spice, r"^n\.xrcheck\.")
    density = float(np.median(list(alone.values())[0]))
    spice.run("setplot ac1")
    spice.run("op")
    level = spice.value("v(rcheck)")
    resistance = (0.6 - level) / (level / 10e3)
    expected = np.sqrt(4 * parameters.BOLTZMANN * (temp + 273.15) * resistance) * 10e3 / (resistance + 10e3)
    result["rppd_noise_ratio"] = density / expected
    if not 0.5 < result["rppd_noise_ratio"] < 2:
        raise RuntimeError(f"an rppd makes {result['rppd_noise_ratio']:.2f} times the noise of 4kTR")

    # hold phase: OTA1's noise on the second integrator's sampling capacitors while they sample V1
    spice.run("alter vtp ac = 0")
    for resistor in BREAKS:
        spice.run(f"alter {resistor} r = 1e15")
    hold_phase(spice, vdd)
    spice.run("tran 1n 400n")
    hold_and_release(spice, vdd, holds)
    spice.run("alter vtp ac = 1")
    spice.noise("noise v(xint2.xarray.bp1, xint2.xarray.bn1) vtp dec 10 1k 10g 1")
    f = spice.vector("frequency")
    ota = device_noise(spice, r"^n\.xint1\.xota\.")
    result["ota1_hold_noise_variance"] = integrate(f, sum(v ** 2 for v in ota.values()))
    spectra["ota1_hold"] = noise.Density(f, sum(v ** 2 for v in ota.values()))
    spice.command("remcirc")
    spice.command("destroy all")

    # Slew rate in the integration phase. A 0.4 V step between the amplifier's inputs steers its pair fully,
    # which a step of the elements (0.5 V at the output at most) does not.
    open_deck(spice, model_decks.ota1_deck(header, netlist, vdd, SLEW_STEP), folder / "ota1_slew.sp")
    spice.run(f"tran 0.2n {SLEW_STOP:.6g}")
    result["ota1_slew_rate"], result["ota1_slew_step"] = slew_rate(spice.vector("time"),
                                                                   spice.vector("v(v1p)") - spice.vector("v(v1n)"),
                                                                   SLEW_STEP[0], SLEW_STOP)
    spice.command("remcirc")
    spice.command("destroy all")
    return result, spectra


def second_amplifier(spice, folder, header, netlist, vdd):
    """OTA2's gain and noise in the second integrator, the residue stage and the flash as load."""
    open_deck(spice, model_decks.ota2_deck(header, netlist, vdd), folder / "ota2_settle.sp")
    result = {}
    spice.run("tran 1n 200n")
    result["v2_common_mode"] = (spice.last("v(v2p)") + spice.last("v(v2n)")) / 2 - 0.6
    holds = (spice.last("v(xint2.xota.cmc)"), spice.last("v(xmdac.xota.cmc)"))
    spice.command("remcirc")
    spice.command("destroy all")
    open_deck(spice, model_decks.ota2_deck(header, netlist, vdd, holds), folder / "ota2.sp")
    spice.run("op")

    # closed loop: noise charge left on the second integrator, referred to its input, from its top plates
    spice.run("alter vv1p ac = 1")
    spice.noise("noise v(xint2.xarray.topp, xint2.xarray.topn) vv1p dec 10 1k 10g 1")
    f = spice.vector("frequency")
    ota = device_noise(spice, r"^n\.xint2\.xota\.")
    result["ota2_noise_variance"] = integrate(f, sum(v ** 2 for v in ota.values()))
    spectrum = noise.Density(f, sum(v ** 2 for v in ota.values()))
    spice.run("alter vv1p ac = 0")

    # open loop through 1 F at the inputs
    spice.run("alter ctestp c = 1")
    spice.run("alter ctestn c = 1")
    spice.run(f"ac dec 10 {AC_POINT / 10:g} 3g")
    f = spice.frequency()
    gain = spice.complex("(v(v2p) - v(v2n)) / (v(xint2.vgp) - v(xint2.vgn))")
    at = int(np.argmin(np.abs(f - AC_POINT)))
    result["ota2_gain"] = float(np.abs(gain[at]))
    result["ota2_unity_hz"] = crossing(f, np.abs(gain))
    at_megahertz = float(np.interp(np.log(1e6), np.log(f), np.abs(gain)))
    spice.noise("noise v(v2p, v2n) vtestp dec 10 1k 10g 1")
    f = spice.vector("frequency")
    ota = device_noise(spice, r"^n\.xint2\.xota\.")
    density = np.sqrt(sum(v ** 2 for v in ota.values()))
    result["ota2_input_noise_nv"] = float(np.interp(np.log(1e6), np.log(f), density) / at_megahertz * 1e9)
    low, high = output_range(spice, "v(xint2.vgp) - v(xint2.vgn)", "v(v2p) - v(v2n)", result["ota2_gain"])
    result["v2_range"] = [low, high]
    spice.command("remcirc")
    spice.command("destroy all")
    return result, spectrum


def phase_margin(frequency, loop_gain, crossover):
    """180 degrees plus the loop gain's phase at crossover, the phase unwrapped from the lowest frequency."""
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    return float(180 + np.interp(np.log(crossover), np.log(frequency), phase))


def output_range(spice, input_expression, output_expression, gain):
    """Differential output on each side where the open-loop gain has fallen RANGE_FALL times below its peak.

    The sweep moves the output by about 20 mV a point at the peak gain and spans four times the input that a
    1.2 V swing needs at that gain.
    """
    step = 0.02 / gain / 2
    span = 4 * 1.2 / gain / 2
    spice.run(f"dc voffp {-span:.6g} {span:.6g} {step:.6g}")
    return swept_range(spice.complex(input_expression).real, spice.complex(output_expression).real)


def swept_range(vin, vout, fall=RANGE_FALL):
    """Output at the last point below and the first point above the peak where the gain is under peak / fall."""
    vin, vout = np.asarray(vin, dtype=float), np.asarray(vout, dtype=float)
    if vin.shape != vout.shape or vin.size < 5 or np.any(np.diff(vin) <= 0):
        raise RuntimeError("the output-range sweep needs a rising input with one output each")
    if not np.all(np.isfinite(vout)):
        raise RuntimeError("the output-range sweep holds an output that is not finite")
    slope = np.abs(np.gradient(vout, vin))
    peak = int(np.argmax(slope))
    low = np.nonzero(slope[:peak] < slope[peak] / fall)[0]
    high = np.nonzero(slope[peak:] < slope[peak] / fall)[0]
    if not len(low) or not len(high):
        raise RuntimeError(f"the gain did not fall {fall:g} times within the sweep")
    return float(vout[low[-1]]), float(vout[peak + high[0]])


def slew_rate(time, output, start, stop):
    """Mean rate of the output from 10 % to 40 % of its step, and the step.

    The first 40 % of a step this large is slewing, and a kick against the step before it does not count.
    """
    grid = np.arange(start, stop, 0.05e-9)
    sampled = np.interp(grid, time, output)
    step = sampled[-1] - sampled[0]
    if abs(step) < 0.1:
        raise RuntimeError(f"the slew step moved the output by only {step:.3f} V")
    share = (sampled - sampled[0]) / step

    def crossed(level):
        k = max(int(np.argmax(share >= level)), 1)
        return grid[k - 1] + (level - share[k - 1]) / (share[k] - share[k - 1]) * (grid[k] - grid[k - 1])

    early, late = crossed(0.1), crossed(0.4)
    if late <= early:
        raise RuntimeError("the output did not pass 10 % and 40 % of its step in turn")
    return float(0.3 * abs(step) / (late - early)), float(step)


def crossing(frequency, magnitude):
    """First frequency where a magnitude falls through 1, by log interpolation."""
    below = np.nonzero(magnitude < 1)[0]
    if not len(below) or below[0] == 0:
        raise RuntimeError("gain never crosses unity in the sweep")
    i = below[0]
    ratio = np.log(magnitude[i - 1]) / (np.log(magnitude[i - 1]) - np.log(magnitude[i]))
    return float(np.exp(np.log(frequency[i - 1]) + ratio * (np.log(frequency[i]) - np.log(frequency[i - 1]))))


def first_integrator(spice, folder, header, netlist, vdd):
    """Gain, leak and static nonlinearity of the first integrator at word 0, 64 cycles of a moving input.

    The input is a continuous -6 dBFS 125 kHz sine, so one run gives both the gain and the distortion. Each
    sample is the sine at the fall of P1, where the top plates open.
    """
    cycles = int1_trim.SKIP_CYCLES + int1_trim.FIT_CYCLES + 1
    instants = int1_trim.RESET_CYCLES * int1_trim.PERIOD + np.arange(cycles) * int1_trim.PERIOD + 55e-9
    phase = np.radians(INPUT_PHASE)
    x = INPUT_AMPLITUDE * np.sin(2 * np.pi * INPUT_FREQUENCY * instants + phase)
    slope = 2 * np.pi * INPUT_FREQUENCY * INPUT_AMPLITUDE * np.cos(2 * np.pi * INPUT_FREQUENCY * instants + phase)
    x, count, d = int1_trim.stimulus(cycles, x)
    drive = [f"vinp sinp 0 sin(0.6 {INPUT_AMPLITUDE / 2} {INPUT_FREQUENCY:g} 0 0 {INPUT_PHASE})",
             f"vinn sinn 0 sin(0.6 {-INPUT_AMPLITUDE / 2} {INPUT_FREQUENCY:g} 0 0 {INPUT_PHASE})"]
    text, stop = int1_trim.deck(header, netlist, vdd, x, count, drive)
    open_deck(spice, text, folder / "int1.sp")
    samples, spent = int1_trim.record(spice, 0, stop)
    window = slice(int1_trim.SKIP_CYCLES, int1_trim.SKIP_CYCLES + int1_trim.FIT_CYCLES)
    p, g, c2, c3, lag, residual, c2_level = parameters.fit_nonlinear(samples, x[window], d[window], slope[window],
                                                                     level_square=True)
    np.savez(folder / "int1_record.npz", v1=samples, x=x, count=count, slope=slope)
    spice.command("remcirc")
    spice.command("destroy all")
    return ({"a_fit": g, "pole_fit": p, "c2": c2, "c3": c3, "c2_level": c2_level, "sampling_lag": lag,
             "fit_residual": residual, "int1_seconds": spent}, x, count, slope)


def predicted_gain(caps, gain, input_capacitance, x, count, slope, settle=None):
    """The first integrator's gain that the capacitors and OTA1 give, fitted as the transistor record is."""
    integrator = parameters.Integrator(caps, gain, input_capacitance, settling=settle)
    record = integrator.run(x, parameters.thermometer(count))
    d = (2 * np.asarray(count) - parameters.ELEMENTS) / (2.0 * parameters.ELEMENTS)
    first = int1_trim.SKIP_CYCLES
    window = slice(first, first + int1_trim.FIT_CYCLES)
    p, g = parameters.fit_nonlinear(record[first:first + int1_trim.FIT_CYCLES + 1], x[window], d[window],
                                    slope[window], level_square=True)[:2]
    return g, p


def second_integrator(caps, gain):
    """b and the second integrator's leak from the schematic array and OTA2's gain, on a random record."""
    rng = np.random.default_rng(5)
    cycles = 96
    x = rng.uniform(-0.3, 0.3, cycles)
    count = rng.integers(0, parameters.ELEMENTS + 1, cycles)
    integrator = parameters.Integrator(caps, gain, 0.0, input_nets=("V1P", "V1N"))
    record = integrator.run(x, parameters.thermometer(count))
    d = (2 * count - parameters.ELEMENTS) / (2.0 * parameters.ELEMENTS)
    p, g = parameters.fit_gain_leak(record[16:], x[16:-1], d[16:-1])
    return g, 1 - p


RESIDUE_RESET = 4
RESIDUE_POINTS = ((15, 0.0), (15, 0.01), (15, -0.01), (15, 0.025), (15, -0.025), (15, 0.04), (15, -0.04),
                  (4, 0.02), (4, -0.02), (26, 0.02), (26, -0.02), (15, 0.08), (15, -0.08), (15, 0.1), (15, -0.1))
LINEAR_RESIDUE = 0.35


def residue_stage(spice, folder, header, netlist, vdd):
    """Residue gain and output range from a short run of the residue stage with forced codes."""
    codes = [15] * RESIDUE_RESET + [c for c, _ in RESIDUE_POINTS]
    levels = (2 * np.array(codes) - parameters.ELEMENTS) / 60.0
    v2 = levels + np.array([0.0] * RESIDUE_RESET + [e for _, e in RESIDUE_POINTS])
    text, stop = model_decks.mdac_deck(header, netlist, vdd, codes, v2, RESIDUE_RESET)
    open_deck(spice, text, folder / "mdac.sp")
    spice.run(f"tran 5n {stop:.6g} uic")
    time = spice.vector("time")
    if time[-1] < stop * 0.999:
        raise RuntimeError("residue stage run stopped early")
    v2_read = spice.vector("v(v2p)") - spice.vector("v(v2n)")
    residue = spice.vector("v(resp)") - spice.vector("v(resn)")
    cycles = np.arange(RESIDUE_RESET, len(codes))
    sampled = np.interp(cycles * model_decks.PERIOD + 55e-9, time, v2_read)
    output = np.interp(cycles * model_decks.PERIOD + 121e-9, time, residue)
    error = sampled - levels[cycles]
    linear = np.abs(error) * 8 <= LINEAR_RESIDUE
    gain, offset = parameters.residue_fit(sampled[linear], levels[cycles][linear], output[linear])
    extreme = np.abs(error) >= 0.099
    limit = float(np.min(np.abs(output[extreme])))
    spice.command("remcirc")
    spice.command("destroy all")
    return {"residue_gain": gain, "residue_offset": offset, "residue_limit": limit}


FLASH_HALVINGS = 7
FLASH_RANGE = 0.06


def flash_thresholds(spice, folder, header, netlist, vdd, common):
    """Thresholds of comparators 1 and 30 in the flash level by bisection, decisions taking turns.

    The transient pauses just after each rise of P1 to set V2 for the next decision, as comparator_offset does.
    Seven halvings of +-60 mV leave each threshold within 0.94 mV.
    """
    nominal = {1: -29 / 60, 30: 29 / 60}
    searches = {k: parameters.Bisection(nominal[k], FLASH_RANGE) for k in nominal}
    order = [30, 1] * FLASH_HALVINGS
    cycle = model_decks.FLASH_CYCLE
    open_deck(spice, model_decks.flash_deck(header, netlist, vdd, searches[30].middle, 0.6 + common),
              folder / "flash.sp")
    spice.run("delete all")
    spice.run(f"stop when time = {cycle + 0.5e-9:.6g}")
    spice.run(f"tran 4n {(len(order) + 1) * cycle:.6g}")
    tested = searches[30].middle
    for step, comparator in enumerate(order):
        time = spice.vector("time")
        if time[-1] < (step + 1) * cycle:
            raise RuntimeError(f"flash run stopped at {time[-1]:.4g} s")
        instant = step * cycle + cycle - 1e-9
        half = np.interp(instant, time, spice.vector("v(vdd)")) / 2
        high = np.interp(instant, time, spice.vector(f"v(t{comparator})")) > half
        low = np.interp(instant, time, spice.vector(f"v(tb{comparator})")) > half
        if high == low:
            raise RuntimeError(f"comparator {comparator} did not resolve at {tested:.4f} V")
        searches[comparator].update(tested, high)
        if step + 1 == len(order):
            break
        tested = searches[order[step + 1]].middle
        spice.run(f"alter vv2p dc = {0.6 + common + tested / 2:.7f}")
        spice.run(f"alter vv2n dc = {0.6 + common - tested / 2:.7f}")
        spice.run(f"stop when time = {(step + 2) * cycle + 0.5e-9:.6g}")
        spice.run("resume")
    first, last = searches[1].middle, searches[30].middle
    slope, shift = parameters.threshold_law(first, last, nominal[1], nominal[30])
    spice.command("remcirc")
    spice.command("destroy all")
    return {"threshold_slope": slope, "threshold_shift": shift, "threshold1": first, "threshold30": last}


def main():
    began = clock.process_time()
    header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    folder.mkdir(parents=True, exist_ok=True)

    # capacitors at the corner
    cap_corner = parameters.cap_corner(header.read_text())
    netlist_text = netlist.read_text()
    caps1 = parameters.capacitors(parameters.subckt_lines(netlist_text, "int1_array"), cap_corner)
    caps2 = parameters.capacitors(parameters.subckt_lines(netlist_text, "int2_array"), cap_corner)
    summary1 = parameters.summarise(caps1)
    summary2 = parameters.summarise(caps2)
    found = {"corner": corner, "temp": temp, "vdd": vdd,
             "sampling1_pf": [summary1.sampling_p * 1e12, summary1.sampling_n * 1e12],
             "integrating1_pf": [summary1.integrating_p * 1e12, summary1.integrating_n * 1e12],
             "sampling2_pf": [summary2.sampling_p * 1e12, summary2.sampling_n * 1e12]}

    with open(folder / "ngspice.log", "w") as log:
        spice = Spice(log)
        spice.command("set num_threads=1")
        spice.command("set ng_nomodcheck")
        osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
        for library in OSDI:
            spice.command(f"osdi {osdi / library}")

        amplifier, spectra = first_amplifier(spice, folder, header, netlist, vdd, temp)
        found.update(amplifier)
        amplifier, spectra["ota2"] = second_amplifier(spice, folder, header, netlist, vdd)
        found.update(amplifier)
        found.update(residue_stage(spice, folder, header, netlist, vdd))
        found.update(flash_thresholds(spice, folder, header, netlist, vdd, found["v2_common_mode"]))
        fitted, x, count, slope = first_integrator(spice, folder, header, netlist, vdd)
        found.update(fitted)

    # first integrator: the model's gain against the transistor fit
    window = TOP_PLATES_OPEN - INTEGRATION_START
    found["settling1"] = settling.linear_error(window, found["ota1_loop_crossover_hz"], found["ota1_phase_margin_deg"])

    def settle(step):
        return settling.step_error(step, window, found["ota1_loop_crossover_hz"], found["ota1_phase_margin_deg"],
                                   found["ota1_slew_rate"])

    static, _ = predicted_gain(caps1, found["ota1_gain"], found["ota1_input_capacitance"], x, count, slope)
    predicted, pole = predicted_gain(caps1, found["ota1_gain"], found["ota1_input_capacitance"], x, count, slope,
                                     settle)
    found["a_predicted"] = predicted
    found["a_predicted_settled"] = static
    found["pole_predicted"] = pole
    found["gain_agreement_pct"] = 100 * (predicted / found["a_fit"] - 1)

    # second integrator from its schematic array and OTA2
    found["b"], found["leak2"] = second_integrator(caps2, found["ota2_gain"])

    # noise estimate, each integrator referred to its own input
    sampling1 = (summary1.sampling_p + summary1.sampling_n) / 2
    sampling2 = (summary2.sampling_p + summary2.sampling_n) / 2
    found["ktc1_variance"] = noise.ktc_variance(sampling1, temp)
    found["ktc2_variance"] = noise.ktc_variance(sampling2, temp)
    found["v1_limit"] = min(abs(v) for v in found["v1_range"])
    found["v2_limit"] = min(abs(v) for v in found["v2_range"])
    loopbench.write_spectra(folder / "noise_spectra.npz", spectra)
    terms = loopbench.noise_terms(found, spectra)
    found["inband"] = {k: float(v) for k, v in loopbench.in_band_terms(found, spectra).items()}

    nominal = (2 * np.arange(1, parameters.ELEMENTS + 1) - 31) / 60.0
    thresholds = nominal * (1 + found["threshold_slope"]) + found["threshold_shift"]
    found["thresholds"] = thresholds.tolist()
    found["leak1"] = 1 - found["pole_fit"]
    found["unit_sigma"] = parameters.UNIT_SIGMA
    (folder / "params.json").write_text(json.dumps(found, indent=1))

    base = loopbench.base_parameters(found)
    results = loopbench.draws(base, found["a_fit"], terms, parameters.UNIT_SIGMA)
    worst = min(results, key=lambda r: r[1])
    dwa = loopbench.dwa_noise(base, loop_gain_at(found["a_fit"], worst[2]))

    # sndr against input level on the worst draw at its word
    drawn = replace(loopbench.drawn(base, worst[0], parameters.UNIT_SIGMA), a=loop_gain_at(found["a_fit"], worst[2]))
    sweep = loopbench.level_sweep(drawn, terms, worst[0] + 1000)
    found["level_sweep"] = {"dbfs": loopbench.LEVELS_DBFS.tolist(), "sndr_db": sweep.tolist()}
    found["overload_dbfs"] = loopbench.overload_level(loopbench.LEVELS_DBFS, sweep)
    found["words_ab"] = [r[2] for r in results]
    found["words_a"] = [r[3] for r in results]
    found["sndr_draws"] = [r[1] for r in results]
    (folder / "params.json").write_text(json.dumps(found, indent=1))

    print_figures(found, worst, dwa, clock.process_time() - began)


def loop_gain_at(a_word0, word):
    return loop.trimmed_gain(a_word0, 0, word)


def print_figures(found, worst, dwa, seconds):
    def show(name, value, digits=4):
        print(f"{name} = {value:.{digits}f}")

    print("# noise is an estimate: kT/C computed, each amplifier's term the sampled spectrum of its .noise output, "
          "no periodic noise analysis")
    show("sndr_db", worst[1], 2)
    show("dwa_noise_dbfs", dwa, 2)
    show("gain_agreement_pct", found["gain_agreement_pct"], 4)
    show("a_fit", found["a_fit"], 6)
    show("a_predicted", found["a_predicted"], 6)
    show("gain_error_untrimmed_pct", 100 * (found["a_fit"] / 0.5 - 1), 4)
    show("leak1_pct", 100 * found["leak1"], 4)
    show("leak1_predicted_pct", 100 * (1 - found["pole_predicted"]), 4)
    show("settling1_ppm", 1e6 * found["settling1"], 2)
    show("settling_gain_ppm", 1e6 * (found["a_predicted"] / found["a_predicted_settled"] - 1), 2)
    show("ota1_loop_crossover_mhz", found["ota1_loop_crossover_hz"] / 1e6, 2)
    show("ota1_phase_margin_deg", found["ota1_phase_margin_deg"], 1)
    show("ota1_slew_v_per_us", found["ota1_slew_rate"] / 1e6, 1)
    show("v1_limit_v", found["v1_limit"], 3)
    show("v2_limit_v", found["v2_limit"], 3)
    show("overload_dbfs", found["overload_dbfs"], 2)
    show("distortion1_c2", found["c2"], 5)
    show("distortion1_c3", found["c3"], 5)
    show("distortion1_c2_level", found["c2_level"], 5)
    show("hd3_dbc", 20 * np.log10(max(abs(found["c3"]) * INPUT_AMPLITUDE ** 2 / 4, 1e-12)), 1)
    show("int1_fit_residual_uv", 1e6 * found["fit_residual"], 2)
    show("sampling_lag_ns", 1e9 * found["sampling_lag"], 3)
    show("b", found["b"], 5)
    show("leak2_pct", 100 * found["leak2"], 4)
    show("residue_gain", found["residue_gain"], 4)
    show("residue_limit_v", found["residue_limit"], 3)
    show("ota1_gain_db", 20 * np.log10(found["ota1_gain"]), 2)
    show("ota1_loop_gain_db", 20 * np.log10(found["ota1_loop_gain"]), 2)
    show("ota1_unity_mhz", found["ota1_unity_hz"] / 1e6, 1)
    show("ota1_input_capacitance_ff", found["ota1_input_capacitance"] * 1e15, 1)
    show("ota1_input_noise_nv", found["ota1_input_noise_nv"], 2)
    show("ota2_gain_db", 20 * np.log10(found["ota2_gain"]), 2)
    show("ota2_unity_mhz", found["ota2_unity_hz"] / 1e6, 1)
    show("ota2_input_noise_nv", found["ota2_input_noise_nv"], 2)
    show("rppd_noise_ratio", found["rppd_noise_ratio"], 3)
    show("ota1_rppd_noise_uv", 1e6 * np.sqrt(found["ota1_rppd_noise_variance"]), 3)
    show("sampling1_pf", np.mean(found["sampling1_pf"]), 4)
    show("integrating1_pf", np.mean(found["integrating1_pf"]), 4)
    show("sampling2_pf", np.mean(found["sampling2_pf"]), 4)
    show("ktc1_uv", 1e6 * np.sqrt(found["ktc1_variance"]), 2)
    show("ota1_noise_uv", 1e6 * np.sqrt(found["ota1_noise_variance"]), 2)
    show("ota1_inband_noise_uv", 1e6 * np.sqrt(found["ota1_inband_noise_variance"]), 2)
    show("ota1_hold_noise_uv", 1e6 * np.sqrt(found["ota1_hold_noise_variance"]), 2)
    show("ota2_noise_uv", 1e6 * np.sqrt(found["ota2_noise_variance"]), 2)
    show("ktc1_inband_uv", 1e6 * found["inband"]["ktc1"], 2)
    show("ota1_inband_uv", 1e6 * found["inband"]["ota1"], 2)
    show("int2_inband_uv", 1e6 * found["inband"]["int2"], 2)
    show("noise_inband_uv", 1e6 * np.sqrt(sum(v ** 2 for v in found["inband"].values())), 2)
    show("v2_common_mode_mv", 1e3 * found["v2_common_mode"], 2)
    show("threshold_slope_pct", 100 * found["threshold_slope"], 3)
    show("threshold_shift_mv", 1e3 * found["threshold_shift"], 2)
    show("threshold1_error_mv", 1e3 * (found["threshold1"] + 29 / 60), 2)
    show("threshold30_error_mv", 1e3 * (found["threshold30"] - 29 / 60), 2)
    print(f"word_ab = {worst[2]}")
    print(f"word_a = {worst[3]}")
    print(f"words_ab = {' '.join(str(w) for w in found['words_ab'])}")
    print(f"sndr_draws_db = {' '.join(f'{s:.2f}' for s in found['sndr_draws'])}")
    print(f"sndr_sweep_db = {' '.join(f'{s:.2f}' for s in found['level_sweep']['sndr_db'])}")
    show("cpu_minutes", seconds / 60, 2)


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, KeyError, OSError) as exc:
        print(f"model: {exc}", file=sys.stderr)
        sys.exit(1)
