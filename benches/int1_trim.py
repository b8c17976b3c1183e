import ctypes
import ctypes.util
import os
import sys
import time as clock
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import trimfit  # noqa: E402

PERIOD = 125e-9
RESET_CYCLES = 2
SKIP_CYCLES = 20
FIT_CYCLES = 64
ELEMENTS = 30
EDGE = 0.3e-9
MAX_STEP = 5e-9
NEIGHBOUR_LIMIT = 0.002
# chgtol stays at its default: with the bootstrapped input switches chgtol=1e-13 stopped the run with
# 'timestep too small' on the input node in the second cycle.
OPTIONS = "method=trap reltol=1e-3 rshunt=1e12 klu"


def stimulus(cycles, x=None):
    """Input and element count a cycle, chosen on the ideal integrator so V1 stays within 0.2 V."""
    rng = np.random.default_rng(11)
    n = np.arange(cycles)
    if x is None:
        x = 0.3 * np.sin(2 * np.pi * n / 23.0) + 0.05 * np.sin(2 * np.pi * n / 7.0)
    target = rng.uniform(-0.2, 0.2, cycles)
    levels = np.arange(ELEMENTS + 1)
    dac = (2 * levels - ELEMENTS) / (2.0 * ELEMENTS)
    count = np.zeros(cycles, dtype=int)
    v1 = 0.0
    for k in range(cycles):
        nxt = v1 + 0.5 * (x[k] - dac)
        count[k] = int(np.argmin(np.abs(nxt - target[k])))
        v1 = nxt[count[k]]
    return x, count, (2 * count - ELEMENTS) / (2.0 * ELEMENTS)


def pwl(times, values):
    return "pwl(" + " ".join(f"{t:.7g} {v:.6g}" for t, v in zip(times, values)) + ")"


def stepped(levels, start, offset):
    """A level a cycle, changing at offset into each cycle after the first."""
    times, values = [0.0], [levels[0]]
    for k in range(1, len(levels)):
        if levels[k] != levels[k - 1]:
            t = start + k * PERIOD + offset
            times += [t, t + EDGE]
            values += [levels[k - 1], levels[k]]
    return times, values


def windowed(active, start, rise, fall, on, off):
    """on between rise and fall of each cycle where active is set, off elsewhere."""
    times, values = [0.0], [off]
    for k, a in enumerate(active):
        if a:
            t0 = start + k * PERIOD
            times += [t0 + rise, t0 + rise + EDGE, t0 + fall, t0 + fall + EDGE]
            values += [off, on, on, off]
    return times, values


def deck(header, netlist, vdd, x, count, drive=None):
    cycles = len(x)
    start = RESET_CYCLES * PERIOD
    stop = start + cycles * PERIOD
    xs = np.concatenate([np.zeros(RESET_CYCLES), x])
    lines = [
        "int1 trim search",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'spice' / 'int1.sp'}",
        ".param trim3=0 trim2=0 trim1=0 trim0=0",
        # options go in the deck because an option command does not survive reset
        f".options {OPTIONS}",
        "",
        "* supply and references",
        "vdd vdd 0 {vdd}",
        "vrefp vrefp 0 0.85",
        "vrefn vrefn 0 0.35",
        "vcm vcm 0 0.6",
        "vcmi vcmi 0 0.2",
        "",
        "* input, changed after the sampling edge of the cycle before the one that samples it",
    ]
    if drive is None:
        t, v = stepped(0.6 + xs / 2, 0.0, 62e-9 - PERIOD)
        lines.append(f"vinp sinp 0 {pwl(t, v)}")
        t, v = stepped(0.6 - xs / 2, 0.0, 62e-9 - PERIOD)
        lines.append(f"vinn sinn 0 {pwl(t, v)}")
    else:
        lines += drive
    lines += ["rinp sinp inp 100", "rinn sinn inn 100", ""]

    lines += [
        "* clocks",
        f"vph1 sph1 0 pulse(0 {vdd} 0 {EDGE} {EDGE} {55e-9 - EDGE} {PERIOD})",
        f"vph1b sph1b 0 pulse({vdd} 0 0 {EDGE} {EDGE} {55e-9 - EDGE} {PERIOD})",
        f"vph1d sph1d 0 pulse(0 {vdd} 0 {EDGE} {EDGE} {57e-9 - EDGE} {PERIOD})",
        f"vph1db sph1db 0 pulse({vdd} 0 0 {EDGE} {EDGE} {57e-9 - EDGE} {PERIOD})",
        f"vph2 sph2 0 pulse(0 {vdd} 68n {EDGE} {EDGE} {53e-9 - EDGE} {PERIOD})",
        f"vph2b sph2b 0 pulse({vdd} 0 68n {EDGE} {EDGE} {53e-9 - EDGE} {PERIOD})",
        f"vrst srst 0 pwl(0 {vdd} {start - 2e-9:.7g} {vdd} {start - 2e-9 + EDGE:.7g} 0)",
        f"vrstb srstb 0 pwl(0 0 {start - 2e-9:.7g} 0 {start - 2e-9 + EDGE:.7g} {vdd})",
    ]
    for net in ("ph1", "ph1b", "ph1d", "ph1db", "ph2", "ph2b", "rst", "rstb"):
        lines.append(f"r{net} s{net} {net} 100")
    lines += [
        "",
        "* trim word",
    ]
    for b in (3, 2, 1, 0):
        lines.append(f"vtrim{b} strim{b} 0 {{trim{b}*vdd}}")
        lines.append(f"rtrim{b} strim{b} trim{b} 100")

    lines += ["", "* element controls, active while p2d is high, thermometer order"]
    counts = np.concatenate([np.full(RESET_CYCLES, ELEMENTS // 2), count])
    for k in range(1, ELEMENTS + 1):
        sel = counts >= k
        for name, active, on, off in (
            ("ep", sel, vdd, 0.0),
            ("epb", sel, 0.0, vdd),
            ("en", ~sel, vdd, 0.0),
            ("enb", ~sel, 0.0, vdd),
        ):
            t, v = windowed(active, 0.0, 70e-9, 123e-9, on, off)
            lines.append(f"v{name}{k} s{name}{k} 0 {pwl(t, v)}")
            lines.append(f"r{name}{k} s{name}{k} {name}{k} 100")

    dac_nets = [f"{p}{k}" for p in ("ep", "epb", "en", "enb") for k in range(1, ELEMENTS + 1)]
    lines += [
        "",
        "* bias, spare outputs loaded like an amplifier",
        "xbias vdd 0 ibias ib2 ib3 bias",
        "rib2 vdd ib2 20k",
        "rib3 vdd ib3 20k",
        "",
        "* first integrator",
        "xint1 vdd 0 inp inn vrefp vrefn vcm vcmi v1p v1n vgp vgn vgn vgp ibias ph1 ph1b ph1d ph1db ph2 ph2b rst rstb "
        "trim3 trim2 trim1 trim0 " + " ".join(dac_nets) + " int1",
        "",
        "* second integrator's array as load, its amplifier replaced by its bias levels",
        "xint2 vdd 0 v1p v1n vrefp vrefn vcm vcmi vcmi vcmi vcm vcm ph1 ph1b ph1d ph1db ph2 ph2b rst rstb "
        + " ".join(dac_nets) + " int2_array",
        "",
        ".save v(v1p) v(v1n)",
        ".end",
    ]
    return "\n".join(wrap(line) for line in lines) + "\n", stop


def wrap(line, width=200):
    """A long element line split into '+' continuations; ngspice takes no continuation of .include or .lib,
    whose paths grow with the folder that a run is made in, so those stay whole."""
    if len(line) <= width or line.lstrip().lower().startswith((".include", ".lib")):
        return line
    words = line.split(" ")
    out, cur = [], words[0]
    for w in words[1:]:
        if len(cur) + 1 + len(w) > width:
            out.append(cur)
            cur = "+ " + w
        else:
            cur += " " + w
    out.append(cur)
    return "\n".join(out)


class VectorInfo(ctypes.Structure):
    _fields_ = [
        ("name", ctypes.c_char_p),
        ("type", ctypes.c_int),
        ("flags", ctypes.c_short),
        ("real", ctypes.POINTER(ctypes.c_double)),
        ("complex", ctypes.c_void_p),
        ("length", ctypes.c_int),
    ]


class Session:
    """One libngspice instance; its output is kept for the log and for error checks."""

    def __init__(self, log):
        path = ctypes.util.find_library("ngspice") or "libngspice.so.0"
        self.lib = ctypes.CDLL(path)
        self.log = log
        self.text = []
        self.exited = False
        char_cb = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
        stat_cb = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
        exit_cb = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int,
                                   ctypes.c_void_p)
        self._char = char_cb(self._on_char)
        self._stat = stat_cb(lambda *_: 0)
        self._exit = exit_cb(self._on_exit)
        self.lib.ngGet_Vec_Info.restype = ctypes.POINTER(VectorInfo)
        self.lib.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        self.lib.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self.lib.ngSpice_Init(self._char, self._stat, self._exit, None, None, None, None)

    def _on_char(self, text, _id, _user):
        line = text.decode(errors="replace")
        self.text.append(line)
        self.log.write(line + "\n")
        return 0

    def _on_exit(self, status, *_):
        self.exited = True
        return 0

    def command(self, cmd):
        mark = len(self.text)
        self.log.write(f"> {cmd}\n")
        self.lib.ngSpice_Command(cmd.encode())
        if self.exited:
            raise RuntimeError(f"ngspice exited during '{cmd}'")
        return self.text[mark:]

    def vector(self, name):
        info = self.lib.ngGet_Vec_Info(name.encode())
        if not info or not info.contents.real or info.contents.length < 2:
            raise RuntimeError(f"no vector {name}")
        n = info.contents.length
        return np.ctypeslib.as_array(info.contents.real, shape=(n,)).copy()


FAILURES = ("timestep too small", "simulation(s) aborted", "error:", "singular matrix")


def record(session, word, stop):
    """V1 at the fall of p1 of every cycle from the first fitted one, one transient at a trim word."""
    for bit, level in zip((3, 2, 1, 0), trimfit.trim_bits(word)):
        session.command(f"alterparam trim{bit}={level}")
    session.command("reset")
    began = clock.process_time()
    out = session.command(f"tran {MAX_STEP:.4g} {stop:.6g}")
    spent = clock.process_time() - began
    bad = [line for line in out if any(f in line.lower() for f in FAILURES)]
    if bad:
        raise RuntimeError(f"transient at word {word} failed: {bad[0]}")
    time = session.vector("time")
    if time[-1] < stop * 0.999:
        raise RuntimeError(f"transient at word {word} stopped at {time[-1]:.4g} s")
    v1 = session.vector("v(v1p)") - session.vector("v(v1n)")

    # v1 a cycle, read at the fall of p1
    start = RESET_CYCLES * PERIOD
    first = SKIP_CYCLES
    samples = start + (np.arange(first, first + FIT_CYCLES + 1)) * PERIOD + 55e-9
    return np.interp(samples, time, v1), spent


WORDS_NAME = "trim_words.csv"


def measure(session, word, stop, x, d, full=False, fits=None):
    samples, spent = record(session, word, stop)
    first = SKIP_CYCLES
    p, g, o, residual = trimfit.fit_integrator(samples, x[first:first + FIT_CYCLES],
                                               d[first:first + FIT_CYCLES], cycles=FIT_CYCLES)
    error = trimfit.gain_error(g)
    print(f"word {word}: p {p:.6f} g {g:.6f} o {o * 1e3:.4f} mV fit rms {residual * 1e6:.2f} uV "
          f"gain error {100 * error:+.4f} %, {spent:.0f} s", file=sys.stderr)
    if fits is not None:
        fits.append((word, 100 * error, p, g, o, residual))
    return (error, p, g) if full else error


def write_fits(path, fits):
    """Every fitted word, for the datasheet's trim curve."""
    lines = ["word,gain_error_pct,pole,gain,offset_v,residual_v"]
    lines += [f"{w},{e:.6f},{p:.8f},{g:.8f},{o:.6e},{r:.6e}" for w, e, p, g, o, r in fits]
    path.write_text("\n".join(lines) + "\n")


def start(folder, header, netlist, vdd):
    """The trim deck in folder, loaded into a new ngspice; returns the session, the stop time and the stimulus."""
    folder.mkdir(parents=True, exist_ok=True)
    cycles = SKIP_CYCLES + FIT_CYCLES + 1
    x, count, d = stimulus(cycles)
    text, stop = deck(header, netlist, vdd, x, count)
    deck_path = folder / "trim.sp"
    deck_path.write_text(text)

    osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    # line-buffered and left open for the session's life, so that a run that stops keeps its log
    log = open(folder / "ngspice.log", "w", buffering=1)
    session = Session(log)
    session.command("set num_threads=1")
    session.command("set ng_nomodcheck")
    for lib in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"):
        session.command(f"osdi {osdi / lib}")
    out = session.command(f"source {deck_path}")
    if any("error" in line.lower() for line in out):
        raise RuntimeError("deck did not load")
    return session, stop, x, d


def gain_error_at(word, folder, header, netlist, vdd):
    """The 64-cycle gain error at one trim word, for a word chosen elsewhere (the code-record fit's)."""
    session, stop, x, d = start(folder, header, netlist, vdd)
    fits = []
    error = measure(session, word, stop, x, d, fits=fits)
    write_fits(folder / WORDS_NAME, fits)
    return error


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])

    session, stop, x, d = start(folder, header, netlist, vdd)
    fits = []
    untrimmed = measure(session, 0, stop, x, d, fits=fits)
    word = trimfit.pick_word(untrimmed)
    trimmed = measure(session, word, stop, x, d, fits=fits) if word != 0 else untrimmed
    if abs(trimmed) > NEIGHBOUR_LIMIT:
        other = trimfit.neighbour(word, trimmed)
        if other != word:
            second = untrimmed if other == 0 else measure(session, other, stop, x, d, fits=fits)
            if abs(second) < abs(trimmed):
                word, trimmed = other, second
    write_fits(folder / WORDS_NAME, fits)

    print(f"trim_word = {word}")
    print(f"gain_error_untrimmed_pct = {100 * untrimmed:.4f}")
    print(f"gain_error_trimmed_pct = {100 * trimmed:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, KeyError) as exc:
        print(f"int1_trim: {exc}", file=sys.stderr)
        sys.exit(1)
