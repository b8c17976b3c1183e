import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from model.spectrum import RecordError, sndr  # noqa: E402

PERIOD = 125e-9
P1_FALL = 55e-9
DECISION = 58e-9
P2_FALL = 121e-9
P2D_RISE = 70e-9
P2D_FALL = 123e-9
CODE_SETTLED = 124.5e-9
# the drivers' phase, less the P2D edge and a late selection's edge, which end by about 70.3 ns
REFERENCE_WINDOW = (P2D_RISE + 0.5e-9, P2D_FALL)
SAMPLE_RATE = 1 / PERIOD
BAND = 500e3
SIGNAL = 125e3
ELEMENTS = 30
BACK_END_BITS = 12
BACK_END_RANGE = 1.0
CODE_BITS = 5
HALF_STEP = 1 / (2 * ELEMENTS)
GATED_COMPARATORS = (1, 30)
SOURCES = ("vdd", "vrefp", "vrefn", "vcm", "vcmi")


def read_record(path):
    try:
        with open(path) as handle:
            names = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error}") from error
    if not names or names[0] != "time":
        raise RecordError(f"{path}: no header line starting with 'time'")
    if not rows:
        raise RecordError(f"{path}: no data")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise RecordError(f"{path}: unparsed line: {error}") from error
    if data.ndim != 2 or data.shape[1] != len(names):
        raise RecordError(f"{path}: {data.shape} values against {len(names)} columns")
    if not np.all(np.isfinite(data)):
        raise RecordError(f"{path}: a value is not finite")
    return {name: data[:, index] for index, name in enumerate(names)}


def column(record, name):
    if name not in record:
        raise RecordError(f"column {name} is missing")
    return record[name]


def sample(record, name, instants):
    time = column(record, "time")
    instants = np.asarray(instants)
    if instants.min() < time[0] or instants.max() > time[-1]:
        raise RecordError(f"{name}: sample time outside the record ({time[0]:.3g} to {time[-1]:.3g} s)")
    return np.interp(instants, time, column(record, name))


def dac_level(count):
    return (2 * np.asarray(count) - ELEMENTS) / (2 * ELEMENTS)


def quantize(value, bits=BACK_END_BITS, span=BACK_END_RANGE):
    step = span / 2**bits
    code = np.clip(np.round(np.asarray(value) / step), -(2 ** (bits - 1)), 2 ** (bits - 1) - 1)
    return code * step


def cycles(record, first, count):
    index = np.arange(first - 2, first + count)
    start = index * PERIOD
    supply = column(record, "vdd").mean()
    threshold = supply / 2
    check_references(record, index, supply)
    selected = np.array([sample(record, f"s{k}", start + P2_FALL) > threshold for k in range(1, ELEMENTS + 1)])
    level_count = selected.sum(axis=0)
    check_code(read_code(record, start + CODE_SETTLED, threshold), level_count, index)
    v2 = sample(record, "v2p", start + P1_FALL) - sample(record, "v2n", start + P1_FALL)
    residue = sample(record, "resp", start + P2_FALL) - sample(record, "resn", start + P2_FALL)
    return {"v2": v2, "level": dac_level(level_count), "count": level_count, "residue": residue,
            "common": gate_common_mode(record, start + DECISION)}


def read_code(record, instants, threshold):
    bits = [(sample(record, f"code{bit}", instants) > threshold).astype(int) << bit for bit in range(CODE_BITS)]
    return np.sum(bits, axis=0)


def check_code(code, level_count, index):
    wrong = np.flatnonzero(code != level_count)
    if wrong.size:
        cycle = wrong[0]
        raise RecordError(f"cycle {index[cycle]}: CODE reads {code[cycle]} at {1e9 * CODE_SETTLED:.1f} ns against "
                          f"{level_count[cycle]} elements selected at the fall of P2 ({wrong.size} cycles disagree)")


def check_references(record, index, supply):
    """Every element must reach exactly one reference, and the same one, through the drivers' phase.

    An element with S and SB both high shorts VREFP to VREFN, one with neither floats, and one that changes
    reference inside the phase takes charge from both. A selection counts as high only above three quarters of
    the supply, so that an unknown, which the bridge drives to half the supply, reaches no reference.
    """
    threshold = 0.75 * supply
    time = column(record, "time")
    low, high = REFERENCE_WINDOW
    for cycle in index:
        start, stop = cycle * PERIOD + low, cycle * PERIOD + high
        if start < time[0] or stop > time[-1]:
            raise RecordError(f"cycle {cycle}: phase 2 outside the record")
        inside = (time > start) & (time < stop)
        instants = np.concatenate([[start], time[inside], [stop]])
        for k in range(1, ELEMENTS + 1):
            positive = sample(record, f"s{k}", instants) > threshold
            negative = sample(record, f"sb{k}", instants) > threshold
            where = f"cycle {cycle}: element {k}"
            if np.any(positive & negative):
                raise RecordError(f"{where} reaches both references in phase 2 (S{k} and SB{k} high)")
            if np.any(~positive & ~negative):
                raise RecordError(f"{where} reaches neither reference in phase 2 (neither S{k} nor SB{k} high)")
            if np.any(positive != positive[0]):
                raise RecordError(f"{where} changes reference in phase 2")


def gate_common_mode(record, instants):
    """Common mode of each listed comparator's held signal gates against its held reference gates.

    The reference pair holds VCM from the ladder's centre through the same switches, so their charge, which
    lifts all four gates alike and moves no threshold, cancels. One row a comparator.
    """
    rows = []
    for k in GATED_COMPARATORS:
        signal = sample(record, f"gatep{k}", instants) + sample(record, f"gaten{k}", instants)
        reference = sample(record, f"gaterefp{k}", instants) + sample(record, f"gaterefn{k}", instants)
        rows.append((signal - reference) / 2)
    return np.array(rows)


def worst(values):
    """The entry of largest magnitude, with its sign."""
    values = np.ravel(values)
    if values.size == 0:
        raise RecordError("nothing to pick a worst from")
    return float(values[np.argmax(np.abs(values))])


def flash_error(v2, level):
    """How far the flash level strays from V2 beyond half a step, worst over the record."""
    return float(np.max(np.abs(np.asarray(v2) - np.asarray(level)))) - HALF_STEP


def residue_error(v2, level, residue):
    return float(np.sqrt(np.mean((residue / 8 + level - v2) ** 2)))


def cancel(level, residue):
    # the first two entries only prime the (1 - z^-1)^2 filter
    estimate = quantize(residue) / 8
    shaped = estimate[2:] - 2 * estimate[1:-1] + estimate[:-2]
    return level[2:] + shaped


def harmonics_dbc(output, length, orders=(2, 3), sample_rate=SAMPLE_RATE, signal=SIGNAL):
    output = np.asarray(output, dtype=float)
    if output.size != length or not np.all(np.isfinite(output)):
        raise RecordError(f"harmonics need {length} finite samples, the record holds {output.size}")
    signal_bin = signal * length / sample_rate
    if abs(signal_bin - round(signal_bin)) > 1e-9:
        raise RecordError("the record does not hold whole periods of the signal")
    signal_bin = int(round(signal_bin))
    if max(orders) * signal_bin >= length // 2:
        raise RecordError(f"harmonic {max(orders)} lies beyond Nyquist")
    power = np.abs(np.fft.rfft(output)) ** 2
    if power[signal_bin] <= 0:
        raise RecordError("no signal in the record")
    return {order: float(10 * np.log10(max(power[order * signal_bin], 1e-300) / power[signal_bin]))
            for order in orders}


def power_mw(record, first, count):
    time = column(record, "time")
    start, stop = first * PERIOD, (first + count) * PERIOD
    if start < time[0] or stop > time[-1]:
        raise RecordError("power window outside the record")
    # integrate over the simulator's own points, so that no current spike falls between samples
    inside = (time > start) & (time < stop)
    grid = np.concatenate([[start], time[inside], [stop]])
    total = 0.0
    for name in SOURCES:
        volts = np.interp(grid, time, column(record, name))
        amps = np.interp(grid, time, column(record, "i" + name))
        # a source's current is positive into its plus terminal, and one that sinks on average delivers nothing
        delivered = -np.trapezoid(volts * amps, grid) / (stop - start)
        total += max(delivered, 0.0)
    return total * 1e3


def plot(figures, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    measured = np.arange(figures["v2"].size)
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7, 5), sharex=True)
    top.plot(measured, 1e3 * (figures["v2"] - figures["level"]), "o", markersize=3, label="V2 - level")
    top.plot(measured, 1e3 * figures["residue"] / 8, "-", label="residue / 8")
    top.set_ylabel("mV")
    top.legend(loc="upper right")
    error = figures["residue"] / 8 + figures["level"] - figures["v2"]
    bottom.plot(measured, 1e3 * error, ".-")
    bottom.set_ylabel("error (mV)")
    bottom.set_xlabel("cycle")
    figure.tight_layout()
    figure.savefig(path, dpi=90)


def main(argv=None):
    parser = argparse.ArgumentParser(description="figures of the loop bench")
    parser.add_argument("--data", help="the deck's record (default: $SIGNOFF_DIR/loop.txt)")
    parser.add_argument("--reset-cycles", type=int, default=4)
    parser.add_argument("--settle-cycles", type=int, default=16)
    parser.add_argument("--cycles", type=int, default=128)
    parser.add_argument("--plot", help="write the residue check as a PNG")
    args = parser.parse_args(argv)

    path = args.data
    if path is None:
        if "SIGNOFF_DIR" not in os.environ:
            parser.error("give --data or set SIGNOFF_DIR")
        path = os.path.join(os.environ["SIGNOFF_DIR"], "loop.txt")
    try:
        record = read_record(path)
        first = args.reset_cycles + args.settle_cycles
        figures = cycles(record, first, args.cycles)
        output = cancel(figures["level"], figures["residue"])
        measured = {name: values[..., 2:] for name, values in figures.items()}
        error = residue_error(measured["v2"], measured["level"], measured["residue"])
        result = sndr(output, args.cycles)
        distortion = harmonics_dbc(output, args.cycles)
        power = power_mw(record, first, args.cycles)
        common = worst(measured["common"])
        spread = flash_error(measured["v2"], measured["level"])
    except RecordError as error:
        print(f"loop_post: {error}", file=sys.stderr)
        return 1

    print(f"residue_error_mv = {1e3 * error:.4f}")
    print(f"cancelled_sndr_db = {result:.2f}")
    print(f"power_mw = {power:.4f}")
    print(f"v2_cm_mv = {1e3 * common:.3f}")
    print(f"flash_error_mv = {1e3 * spread:.3f}")
    for order, value in distortion.items():
        print(f"harmonic{order}_dbc = {value:.2f}")
    if args.plot:
        plot(measured, args.plot)
    return 0


if __name__ == "__main__":
    sys.exit(main())
