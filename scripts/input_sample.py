import argparse
import itertools
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import loop_post  # noqa: E402
from loop_post import RecordError, column  # noqa: E402

PERIOD = 125e-9
EDGE_GUARD = 1e-9
EDGE_LEVELS = (0.1, 0.5, 0.9)
HARMONICS = (2, 3, 4, 5)
SIDES = ("p", "n")
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
CAPACITOR_MODELS = ("cap_cmim",)
ISOLATION_MODELS = ("isolbox",)
WIRE_MODELS = ("cparasitic",)


def read_record(path):
    record = loop_post.read_record(path)
    if np.any(np.diff(record["time"]) <= 0):
        raise RecordError(f"{path}: time does not increase")
    return record


def crossings(time, wave, level, falling):
    """Times where wave crosses level, by linear interpolation."""
    above = wave > level
    if falling:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    else:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = wave[index], wave[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def sampling_instants(record, start, count):
    """The last count falls of PH1 after start."""
    time = column(record, "time")
    level = column(record, "supply").mean() / 2
    falls = crossings(time, column(record, "clk_ph1"), level, falling=True)
    falls = falls[falls >= start]
    if len(falls) < count:
        raise RecordError(f"{len(falls)} falls of PH1 after {start:.3g} s, {count} needed")
    falls = falls[-count:]
    spacing = np.diff(falls)
    if np.any(np.abs(spacing - PERIOD) > 0.01 * PERIOD):
        raise RecordError("falls of PH1 are not one period apart")
    return falls


def fold(index, count):
    index %= count
    return min(index, count - index)


def harmonic_bins(periods, count, harmonics):
    fundamental = fold(periods, count)
    bins = {h: fold(h * periods, count) for h in harmonics}
    used = [fundamental, *bins.values()]
    if 0 in used or count / 2 in used or len(set(used)) != len(used):
        raise RecordError(f"{periods} periods in {count} samples put harmonics {harmonics} on each other, on dc "
                          "or on half the sample rate")
    return fundamental, bins


def spectrum(values):
    return np.fft.fft(np.asarray(values) - np.mean(values))


def sampling_error(signal, sampled, periods, harmonics=HARMONICS):
    """Harmonics of sampled - signal against the fundamental of signal, and the lag that the error's
    fundamental implies (positive when the sample lags the signal)."""
    count = len(signal)
    fundamental, bins = harmonic_bins(periods, count, harmonics)
    reference = spectrum(signal)[fundamental]
    if abs(reference) == 0:
        raise RecordError("the input has no fundamental")
    error = spectrum(np.asarray(sampled) - np.asarray(signal))
    ratio = {h: abs(error[b]) / abs(reference) for h, b in bins.items()}
    omega = 2 * np.pi * periods / (count * PERIOD)
    relative = error[fundamental] / reference
    if fold(periods, count) != periods % count:
        relative = np.conj(relative)
    return {
        "harmonics_dbc": {h: 20 * np.log10(max(r, 1e-15)) for h, r in ratio.items()},
        "fundamental_dbc": 20 * np.log10(max(abs(relative), 1e-15)),
        "lag_s": -relative.imag / omega,
        "amplitude": 2 * abs(reference) / count,
    }


def read_devices(netlist, subcircuit="bootstrap"):
    """Devices of a subcircuit as (name, model, terminals); wire loads are left out."""
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        raise RecordError(f"cannot read {netlist}: {error}") from error
    text = re.sub(r"\n\+", " ", text)
    devices, ports, inside = [], None, False
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        key = words[0].lower()
        if key == ".subckt" and len(words) > 1 and words[1].lower() == subcircuit:
            ports, inside = [w.lower() for w in words[2:]], True
        elif key == ".ends":
            inside = False
        elif inside and key.startswith("x"):
            nodes = [w.lower() for w in words[1:] if "=" not in w]
            model = nodes[-1]
            if model in MOS_MODELS:
                if len(nodes) != 5:
                    raise RecordError(f"{words[0]}: a MOS needs four terminals")
                devices.append((words[0].lower(), model, dict(zip("dgsb", nodes[:4]))))
            elif model in CAPACITOR_MODELS:
                if len(nodes) != 3:
                    raise RecordError(f"{words[0]}: a capacitor needs two terminals")
                devices.append((words[0].lower(), model, {"plus": nodes[0], "minus": nodes[1]}))
            elif model in ISOLATION_MODELS:
                if len(nodes) != 4:
                    raise RecordError(f"{words[0]}: an isolated well needs three terminals")
                devices.append((words[0].lower(), model, dict(zip(("well", "ring", "substrate"), nodes[:3]))))
            elif model not in WIRE_MODELS:
                raise RecordError(f"{words[0]}: unknown model {model}")
        elif inside and key[0] in "rcmdlv":
            raise RecordError(f"{words[0]}: a primitive device in {subcircuit}")
    if ports is None:
        raise RecordError(f"{netlist}: no subcircuit {subcircuit}")
    if not devices:
        raise RecordError(f"{netlist}: no devices in {subcircuit}")
    return devices


def edge_mask(record, guard=EDGE_GUARD):
    """True for time points farther than guard from every clock edge, an edge spanning 10 % to 90 % of the supply."""
    time = column(record, "time")
    supply = column(record, "supply").mean()
    clocks = [name for name in record if name.startswith("clk_")]
    if not clocks:
        raise RecordError("no clock columns (clk_*)")
    edges = []
    for name in clocks:
        for fraction in EDGE_LEVELS:
            for falling in (False, True):
                edges.append(crossings(time, record[name], fraction * supply, falling))
    edges = np.sort(np.concatenate(edges))
    if len(edges) == 0:
        raise RecordError("the clocks have no edges")
    position = np.searchsorted(edges, time)
    before = edges[np.clip(position - 1, 0, len(edges) - 1)]
    after = edges[np.clip(position, 0, len(edges) - 1)]
    nearest = np.minimum(np.abs(time - before), np.abs(time - after))
    return nearest > guard


def stress(record, devices, start):
    """Largest terminal-pair voltage of every device on both sides, outside the clock edges and anywhere."""
    time = column(record, "time")
    window = time >= start
    quiet = window & edge_mask(record)
    worst = {"quiet": (0.0, None), "anywhere": (0.0, None)}
    for side in SIDES:
        for name, model, terminals in devices:
            for (first, a), (second, b) in itertools.combinations(terminals.items(), 2):
                wave = node(record, side, a) - node(record, side, b)
                for key, mask in (("quiet", quiet), ("anywhere", window)):
                    if not mask.any():
                        raise RecordError("no time points in the stress window")
                    index = np.argmax(np.abs(np.where(mask, wave, 0)))
                    value = abs(wave[index])
                    if value > worst[key][0]:
                        worst[key] = (value, f"{side} {name} {first}-{second} at {time[index] * 1e6:.4f} us")
    return worst


def node(record, side, name):
    if name == "vss":
        return np.zeros_like(column(record, "time"))
    return column(record, f"{side}_{name}")


def turnoff_kick(record, start, window=5e-9):
    """Largest deviation of either input pin from its source within window after each fall of PH1D."""
    time = column(record, "time")
    level = column(record, "supply").mean() / 2
    falls = crossings(time, column(record, "clk_ph1d"), level, falling=True)
    falls = falls[falls >= start]
    if len(falls) == 0:
        raise RecordError(f"no fall of PH1D after {start:.3g} s")
    position = np.searchsorted(falls, time, side="right") - 1
    after = (position >= 0) & (time - falls[np.clip(position, 0, None)] <= window)
    kick = 0.0
    for side in SIDES:
        deviation = np.abs(column(record, f"in{side}") - column(record, f"in{side}_source"))
        kick = max(kick, deviation[after].max())
    return kick


def main(argv=None):
    parser = argparse.ArgumentParser(description="figures of the input sampling bench")
    parser.add_argument("--data", help="the deck's record (default: $SIGNOFF_DIR/input_sample.txt)")
    parser.add_argument("--netlist", default=str(ROOT / "spice" / "bootstrap.sp"))
    parser.add_argument("--reset-cycles", type=int, default=4)
    parser.add_argument("--settle-cycles", type=int, default=2)
    parser.add_argument("--cycles", type=int, default=16)
    parser.add_argument("--periods", type=int, default=1, help="input periods in the measured cycles")
    args = parser.parse_args(argv)

    path = args.data
    if path is None:
        if "SIGNOFF_DIR" not in os.environ:
            parser.error("give --data or set SIGNOFF_DIR")
        path = os.path.join(os.environ["SIGNOFF_DIR"], "input_sample.txt")
    try:
        record = read_record(path)
        devices = read_devices(args.netlist)
        start = (args.reset_cycles + args.settle_cycles) * PERIOD
        instants = sampling_instants(record, start, args.cycles)
        time = column(record, "time")
        inputs = {side: np.interp(instants, time, column(record, f"in{side}")) for side in SIDES}
        samples = {side: np.interp(instants, time, column(record, f"b{side}1")) for side in SIDES}
        results = {side: sampling_error(inputs[side], samples[side], args.periods) for side in SIDES}
        results["d"] = sampling_error(inputs["p"] - inputs["n"], samples["p"] - samples["n"], args.periods)
        worst = stress(record, devices, args.reset_cycles * PERIOD)
        supply = column(record, "supply")[time >= start].mean()
        kick = turnoff_kick(record, start)
    except RecordError as error:
        print(f"input_sample: {error}", file=sys.stderr)
        return 1

    figures = {"input_amplitude_v": results["d"]["amplitude"]}
    for key in ("p", "n", "d"):
        suffix = "" if key == "d" else f"_{key}"
        for h, value in results[key]["harmonics_dbc"].items():
            figures[f"hd{h}{suffix}_dbc"] = value
        figures[f"error_fundamental{suffix}_dbc"] = results[key]["fundamental_dbc"]
    for side in SIDES:
        figures[f"lag_{side}_ns"] = results[side]["lag_s"] * 1e9
    figures["lag_ns"] = max(results[side]["lag_s"] for side in SIDES) * 1e9
    figures["distortion_db"] = -max(results["d"]["harmonics_dbc"][h] for h in (2, 3))
    figures["side_distortion_db"] = -max(results[side]["harmonics_dbc"][h] for side in SIDES for h in (2, 3))
    figures["turnoff_kick_mv"] = kick * 1e3
    figures["stress_v"] = worst["anywhere"][0]
    figures["stress_quiet_v"] = worst["quiet"][0]
    figures["stress_supply_ratio"] = worst["quiet"][0] / supply
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"largest pair outside the edges: {worst['quiet'][1]}")
    print(f"largest pair anywhere: {worst['anywhere'][1]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
