import argparse
import csv
import json
import re
import sys
from dataclasses import replace
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))
import start_time  # noqa: E402
import trimfit  # noqa: E402
from model import loop, loopbench, spectrum  # noqa: E402

RUN_LABEL = "run.txt"
FULL_SCALE_AMPLITUDE = 0.5
LEVELS_DBFS = np.concatenate([np.arange(-72.0, -2.9, 3.0), np.arange(-2.0, 3.1, 1.0)])
SWEEP_CYCLES = 2 ** 14
DPI = 100
TRIM_LIMIT_PCT = 0.3


class FigureError(ValueError):
    pass


def run_label(folder):
    path = Path(folder) / RUN_LABEL
    try:
        label = " ".join(path.read_text().split())
    except OSError:
        raise FigureError(f"{path} is missing: write in it the command, the commit and the date of the run") from None
    if not label:
        raise FigureError(f"{path} is empty")
    return label


def only(paths, what):
    paths = sorted(paths)
    if len(paths) != 1:
        raise FigureError(f"{len(paths)} {what} found, one expected{': ' + ', '.join(map(str, paths)) if paths else ''}")
    return paths[0]


def footnote(figure, text):
    figure.text(0.01, 0.01, text, fontsize=6.5, color="0.3", ha="left", va="bottom", wrap=True)


def save(figure, path):
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    size = Path(path).stat().st_size
    if size > 100_000:
        raise FigureError(f"{path} is {size} bytes, over 100 kB")


# model

def model_parameters(folder):
    path = only(Path(folder).glob("spec/model/*/params.json"), "params.json of the model bench")
    try:
        found = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise FigureError(f"{path}: {error}") from error
    needed = ("a_fit", "b", "leak1", "leak2", "residue_gain", "residue_limit", "thresholds", "c2", "c3",
              "ktc1_variance", "ktc2_variance", "unit_sigma", "words_ab", "sndr_draws", "corner")
    if missing := [key for key in needed if key not in found]:
        raise FigureError(f"{path} lacks {', '.join(missing)}; it was not written by a finished model bench")
    if len(found["words_ab"]) != len(loopbench.DRAWS) or len(found["sndr_draws"]) != len(loopbench.DRAWS):
        raise FigureError(f"{path} holds {len(found['sndr_draws'])} draws, {len(loopbench.DRAWS)} expected")
    try:
        found["spectra"] = loopbench.read_spectra(path.with_name("noise_spectra.npz"))
    except ValueError as error:
        raise FigureError(str(error)) from error
    return found


def worst_draw(found):
    """The bench's worst draw at its trimmed word, with the noise that the bench gave its final run."""
    index = int(np.argmin(found["sndr_draws"]))
    seed = loopbench.DRAWS[index]
    word = int(found["words_ab"][index])
    params = loopbench.drawn(loopbench.base_parameters(found), seed, found["unit_sigma"])
    params = replace(params, a=loop.trimmed_gain(found["a_fit"], 0, word))
    terms = loopbench.noise_terms(found, found["spectra"])
    return params, terms, seed, word, found["sndr_draws"][index]


def model_spectrum(folder, out):
    found = model_parameters(folder)
    params, terms, seed, word, printed = worst_draw(found)
    x = loop.sine(loopbench.CYCLES + 2, loopbench.AMPLITUDE, loopbench.SIGNAL, loopbench.SAMPLE_RATE)
    _, output = loopbench.run(params, x, terms, seed + 1000)
    sndr = loopbench.sndr_of(output)
    if abs(sndr - printed) > 0.01:
        raise FigureError(f"the model gives {sndr:.2f} dB on draw {seed}, and the bench printed {printed:.2f} dB")

    length = len(output) - len(output) % int(loopbench.SAMPLE_RATE / loopbench.SIGNAL)
    record = output[-length:]
    window = np.hanning(length)
    magnitude = np.abs(np.fft.rfft(record * window)) / (window.sum() / 2)
    frequency = np.arange(magnitude.size) * loopbench.SAMPLE_RATE / length
    level = 20 * np.log10(np.maximum(magnitude, 1e-12) / FULL_SCALE_AMPLITUDE)

    figure, axes = plt.subplots(figsize=(6.4, 3.6))
    axes.semilogx(frequency[1:] / 1e3, level[1:], linewidth=0.6, color="C0")
    axes.axvline(spectrum.BAND / 1e3, color="C3", linestyle="--", linewidth=0.8)
    axes.text(spectrum.BAND / 1e3 * 1.05, -20, "band edge", color="C3", fontsize=8)
    axes.set_xlabel("frequency (kHz)")
    axes.set_ylabel("dBFS, Hann window")
    axes.set_xlim(frequency[1] / 1e3, loopbench.SAMPLE_RATE / 2e3)
    axes.set_ylim(-160, 0)
    axes.grid(True, which="both", linewidth=0.3)
    axes.set_title(f"Cancelled output, -6 dBFS at 125 kHz, {found['corner']}, trim word {word}: "
                   f"SNDR {sndr:.2f} dB", fontsize=9)
    figure.subplots_adjust(bottom=0.22, top=0.9)
    footnote(figure, f"Model: draw {seed} of {len(loopbench.DRAWS)} (the worst), {length} cycles, noise estimated "
                     f"from .noise. Parameters from {run_label(folder)}.")
    save(figure, out)


def model_sndr_level(folder, out):
    found = model_parameters(folder)
    params, terms, seed, word, _ = worst_draw(found)
    sndr = []
    for level in LEVELS_DBFS:
        amplitude = FULL_SCALE_AMPLITUDE * 10 ** (level / 20)
        x = loop.sine(SWEEP_CYCLES + 2, amplitude, loopbench.SIGNAL, loopbench.SAMPLE_RATE)
        _, output = loopbench.run(params, x, terms, seed + 1000)
        sndr.append(loopbench.sndr_of(output))
    sndr = np.array(sndr)

    figure, axes = plt.subplots(figsize=(6.4, 3.6))
    axes.plot(LEVELS_DBFS, sndr, marker="o", markersize=3, linewidth=1)
    axes.axhline(70, color="C3", linestyle="--", linewidth=0.8)
    axes.text(LEVELS_DBFS[0], 71, "70 dB at -6 dBFS", color="C3", fontsize=8)
    axes.axvline(-6, color="0.5", linestyle=":", linewidth=0.8)
    if "overload_dbfs" in found:
        axes.axvline(found["overload_dbfs"], color="C1", linestyle="--", linewidth=0.8)
        axes.text(found["overload_dbfs"] - 1, 8, f"overload {found['overload_dbfs']:+.1f} dBFS", color="C1",
                  fontsize=8, ha="right")
    axes.set_xlabel("input level (dBFS, 125 kHz)")
    axes.set_ylabel("cancelled SNDR (dB)")
    axes.grid(True, linewidth=0.3)
    peak = int(np.argmax(sndr))
    axes.set_title(f"SNDR against input level, {found['corner']}, trim word {word}: "
                   f"peak {sndr[peak]:.1f} dB at {LEVELS_DBFS[peak]:.0f} dBFS", fontsize=9)
    figure.subplots_adjust(bottom=0.22, top=0.9)
    footnote(figure, f"Model: draw {seed} (the worst at -6 dBFS), {SWEEP_CYCLES} cycles a level, noise estimated "
                     f"from .noise. Parameters from {run_label(folder)}.")
    save(figure, out)


# transistor benches

def trim_fits(folder):
    path = only(Path(folder).glob("spec/int1_trim/*/trim_words.csv"), "trim_words.csv of int1_trim")
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
        fits = {int(row["word"]): float(row["gain_error_pct"]) for row in rows}
    except (OSError, KeyError, ValueError, TypeError) as error:
        raise FigureError(f"{path}: {error}") from error
    if 0 not in fits or len(fits) < 2:
        raise FigureError(f"{path} needs word 0 and the chosen word")
    return path, fits


def trim_curve(folder, out):
    path, fits = trim_fits(folder)
    corner = path.parent.name
    words = np.arange(trimfit.WORD_MIN, trimfit.WORD_MAX + 1)
    predicted = [100 * trimfit.predicted_error(fits[0] / 100, w) for w in words]
    measured = sorted(fits.items())

    figure, axes = plt.subplots(figsize=(6.4, 3.6))
    axes.plot(words, predicted, color="0.5", linewidth=1, marker=".", label="from word 0, 1 / (1 + 0.005 w)")
    axes.plot([w for w, _ in measured], [e for _, e in measured], "o", color="C0", label="fitted, 64 cycles")
    axes.axhspan(-TRIM_LIMIT_PCT, TRIM_LIMIT_PCT, color="C2", alpha=0.15, label="within 0.3 %")
    for w, e in measured:
        axes.annotate(f"{e:+.3f} %", (w, e), textcoords="offset points", xytext=(6, 6), fontsize=7)
    axes.set_xlabel("trim word TRIM[3:0] (two's complement)")
    axes.set_ylabel("first-integrator gain error (%)")
    axes.set_xticks(words)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7, loc="upper right")
    axes.set_title(f"First-integrator gain error against trim word, {corner}, no mismatch", fontsize=9)
    figure.subplots_adjust(bottom=0.22, top=0.9)
    footnote(figure, f"Transistors, schematic with the extracted int1_array: {run_label(folder)}.")
    save(figure, out)


def bias_startup(folder, out):
    records = []
    for path in Path(folder).glob("spec/bias_start/*/" + start_time.RECORD_NAME):
        match = re.fullmatch(r"(?P<corner>.+?)_ramp_us_(?P<ramp>[\d.eE+-]+)", path.parent.name)
        if not match:
            raise FigureError(f"{path.parent} names no ramp_us")
        time, current, supply = start_time.read_record(path)
        delay = start_time.start_time(time, current, supply)
        if delay is None:
            raise FigureError(f"{path}: the bias never reached its band")
        records.append((float(match["ramp"]), match["corner"], time, current, supply, delay))
    if not records:
        raise FigureError(f"no {start_time.RECORD_NAME} under {folder}/spec/bias_start")
    records.sort(key=lambda record: record[0])

    figure, panels = plt.subplots(1, len(records), figsize=(7.2, 3.2), squeeze=False)
    for axes, (ramp, corner, time, current, supply, delay) in zip(panels[0], records):
        end = max(1.3 * ramp * 1e-6, ramp * 1e-6 + 0.3e-6)
        shown = time <= end
        settled = start_time.settled_current(time, current)
        axes.plot(time[shown] * 1e6, current[shown] * 1e6, color="C0", linewidth=1)
        for edge in (1 - start_time.BAND, 1 + start_time.BAND):
            axes.axhline(settled * edge * 1e6, color="C0", linestyle=":", linewidth=0.6)
        axes.set_xlabel("time (us)")
        axes.set_title(f"ramp {ramp:g} us: start {delay * 1e6:.3f} us", fontsize=8)
        axes.grid(True, linewidth=0.3)
        supply_axes = axes.twinx()
        supply_axes.plot(time[shown] * 1e6, supply[shown], color="C1", linewidth=0.8, linestyle="--")
        supply_axes.set_ylim(0, 1.4)
        if axes is panels[0][-1]:
            supply_axes.set_ylabel("VDD (V, dashed)", color="C1")
        else:
            supply_axes.set_yticklabels([])
    panels[0][0].set_ylabel("bias current (uA)", color="C0")
    figure.suptitle(f"Bias start-up on its supply ramps, {records[0][1]}", fontsize=9)
    figure.subplots_adjust(bottom=0.25, top=0.85, wspace=0.35, left=0.09, right=0.92)
    footnote(figure, f"Transistors, schematic. Dotted lines: the 10 % band around the settled current. "
                     f"{run_label(folder)}.")
    save(figure, out)


# drawings

SI = {"n": 1e-9, "u": 1e-6, "p": 1e-12, "k": 1e3}
CLOCKS = ("p1", "p1d", "p2", "p2d", "pl")


def deck_value(text, params):
    text = text.strip("{}")
    text = re.sub(r"(\d+(?:\.\d+)?)([nupk])\b", lambda m: f"({m.group(1)}*{SI[m.group(2)]})", text)
    try:
        return float(eval(text, {"__builtins__": {}}, params))
    except Exception as error:
        raise FigureError(f"cannot evaluate {text!r}: {error}") from None


def loop_phases(deck):
    text = Path(deck).read_text()
    params = {"vdd": 1.2}
    for line in re.findall(r"^\.param (.*)$", text, re.M):
        for name, value in re.findall(r"(\w+)=(\S+)", line):
            params[name] = deck_value(value, params)
    phases = {}
    for name in CLOCKS:
        match = re.search(rf"^V{name}\s+\S+\s+0\s+pulse\((.*)\)\s*$", text, re.M | re.I)
        if not match:
            raise FigureError(f"{deck} has no pulse source V{name}")
        words = re.findall(r"\{[^}]*\}|\S+", match.group(1))
        _, _, delay, rise, fall, width, period = (deck_value(word, params) for word in words[:7])
        phases[name] = (delay, delay + rise + width + fall / 2, period)
    return phases


def timing_diagram(deck, out):
    phases = loop_phases(deck)
    period = phases["p1"][2]
    traces = [("P1", "p1"), ("P1D", "p1d"), ("PL", "pl"), ("P2", "p2"), ("P2D", "p2d")]
    figure, axes = plt.subplots(figsize=(7.2, 3.4))
    span = np.linspace(-0.1 * period, 1.25 * period, 2000)
    for row, (label, name) in enumerate(traces):
        rise, fall, _ = phases[name]
        high = ((span - rise) % period) < ((fall - rise) % period or period)
        base = len(traces) - row
        axes.plot(span * 1e9, base + 0.6 * high, drawstyle="steps-post", color="k", linewidth=1)
        axes.text(-0.13 * period * 1e9, base + 0.2, label, ha="right", fontsize=8)

    events = [
        (phases["p1"][1], "V2 held by the MDAC and the comparators (fall of P1)"),
        (phases["pl"][0], "comparators evaluate (rise of PL)"),
        (phases["p2d"][0], "S latch closes (rise of P2D)"),
        (phases["p2"][1], "CODE and pointer registered (fall of P2)"),
    ]
    for number, (instant, _) in enumerate(events, start=1):
        axes.axvline(instant * 1e9, color="C3", linestyle=":", linewidth=0.8)
        axes.text(instant * 1e9, len(traces) + 0.75, str(number), fontsize=7, color="C3", ha="center")
    key = [f"{number} {text}" for number, (_, text) in enumerate(events, start=1)]
    figure.text(0.1, 0.075, "    ".join(key[:2]) + "\n" + "    ".join(key[2:]), fontsize=6.5, color="C3")
    axes.set_yticks([])
    axes.set_xlabel("time in the cycle (ns)")
    axes.set_xlim(-0.1 * period * 1e9, 1.25 * period * 1e9)
    axes.set_ylim(0, len(traces) + 1)
    for side in ("left", "right", "top"):
        axes.spines[side].set_visible(False)
    axes.set_title(f"Clock phases, {period * 1e9:.0f} ns period", fontsize=9)
    figure.subplots_adjust(bottom=0.3, top=0.9, left=0.1, right=0.98)
    shown = Path(deck).resolve()
    shown = shown.relative_to(ROOT) if shown.is_relative_to(ROOT) else shown
    footnote(figure, f"Drawing of the phases as {shown.as_posix()} drives them, no simulation.")
    save(figure, out)


BLOCKS = {
    "bias": (0.4, 4.0, 1.8, 0.7, "bias"),
    "clock": (3.4, 4.0, 2.0, 0.7, "clock_buffer"),
    "int1": (0.4, 2.4, 2.4, 1.0, "int1\nbootstrap, OTA1,\nint1_array with trim bank"),
    "int2": (3.4, 2.4, 2.0, 1.0, "int2\nOTA2, int2_array"),
    "flash": (6.4, 2.4, 2.2, 1.0, "flash\nladder, 30 StrongARM"),
    "mdac": (6.4, 1.1, 2.2, 0.9, "mdac\nOTA2, mdac_array"),
    "rotation": (9.3, 2.4, 1.9, 1.0, "rotation logic\ntitrel_rotation"),
    "drivers": (0.4, 0.1, 8.2, 0.55, "30 dac_driver, one an element, driving int1, int2 and mdac"),
}


def block_diagram(out):
    figure, axes = plt.subplots(figsize=(7.4, 3.8))
    for x, y, width, height, text in BLOCKS.values():
        axes.add_patch(plt.Rectangle((x, y), width, height, fill=False, linewidth=1))
        axes.text(x + width / 2, y + height / 2, text, ha="center", va="center", fontsize=7)

    def wire(points, text="", at=None, arrow=True):
        xs, ys = zip(*points)
        axes.plot(xs, ys, color="k", linewidth=0.8)
        if arrow:
            axes.annotate("", points[-1], points[-2], arrowprops={"arrowstyle": "->", "linewidth": 0.8})
        if text:
            x, y = at or ((points[0][0] + points[1][0]) / 2, (points[0][1] + points[1][1]) / 2 + 0.08)
            axes.text(x, y, text, ha="center", va="bottom", fontsize=6.5)

    wire([(-0.4, 2.9), (0.4, 2.9)], "INP, INN")
    wire([(2.8, 2.9), (3.4, 2.9)], "V1")
    wire([(5.4, 2.9), (6.4, 2.9)], "V2")
    wire([(5.9, 2.9), (5.9, 1.55), (6.4, 1.55)], arrow=True)
    wire([(8.6, 2.9), (9.3, 2.9)], "T[30:1]")
    wire([(11.2, 2.9), (11.9, 2.9)], "CODE[4:0]")
    wire([(8.6, 1.55), (9.9, 1.55)], "RESP, RESN")
    wire([(10.6, 2.4), (10.6, 0.375), (8.6, 0.375)], "S, SB", at=(10.95, 1.3))
    for x, top in ((1.6, 2.4), (4.4, 2.4), (7.5, 1.1)):
        wire([(x, 0.65), (x, top)])
    wire([(1.0, 4.0), (1.0, 3.4)], "bias currents", at=(0.55, 3.62))
    wire([(2.4, 3.85), (2.4, 3.4)], "TRIM[3:0]", at=(2.4, 3.87))
    axes.text(1.3, 4.8, "VREFP VREFN VCM VCMI", ha="center", fontsize=6.5)
    axes.text(4.4, 4.8, "P1 P1D P2 P2D PL RSTN", ha="center", fontsize=6.5)
    axes.set_xlim(-0.5, 12.4)
    axes.set_ylim(-0.1, 5.1)
    axes.axis("off")
    figure.subplots_adjust(left=0.01, right=0.99, top=0.98, bottom=0.08)
    footnote(figure, "Drawing of the titrel level, no simulation. Clocks and bias currents reach every block.")
    save(figure, out)


def main(argv=None):
    parser = argparse.ArgumentParser(description="the datasheet's plots")
    commands = parser.add_subparsers(dest="figure", required=True)
    for name in ("spectrum", "sndr-level", "trim", "bias"):
        one = commands.add_parser(name)
        one.add_argument("--run", required=True, help="the signoff sim output folder, with its run.txt")
        one.add_argument("--out", required=True)
    one = commands.add_parser("timing")
    one.add_argument("--deck", default=str(ROOT / "benches" / "loop.sp"))
    one.add_argument("--out", required=True)
    one = commands.add_parser("blocks")
    one.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    try:
        if args.figure == "spectrum":
            model_spectrum(args.run, args.out)
        elif args.figure == "sndr-level":
            model_sndr_level(args.run, args.out)
        elif args.figure == "trim":
            trim_curve(args.run, args.out)
        elif args.figure == "bias":
            bias_startup(args.run, args.out)
        elif args.figure == "timing":
            timing_diagram(args.deck, args.out)
        else:
            block_diagram(args.out)
    except (FigureError, start_time.RecordError, ValueError) as error:
        print(f"datasheet_figures {args.figure}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
