import argparse
import sys
from dataclasses import dataclass
from pathlib import Path
from typing import NamedTuple

import numpy as np

from model import loop

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import loop_post  # noqa: E402

TITLE = "titrel code record"
COLUMNS = ("x", "code", "residue_code")
WORDS = range(-8, 8)
GAUSS_NEWTON_STEPS = 5
SHORTEST = 16
# the sampling capacitors hold the input a little before or after the instant that x was taken at; beyond a
# quarter cycle the record is misaligned, not late
LATEST_INSTANT = 0.25

# the loop bench's input: each side sin(0.6, +-0.125, 125 kHz, phase 30 degrees), sampled at the fall of P1
BENCH_AMPLITUDE = 0.25
BENCH_FREQUENCY = 125e3
BENCH_PHASE = np.radians(30)


class CodeRecordError(ValueError):
    pass


class CodeRecord(NamedTuple):
    x: np.ndarray
    code: np.ndarray
    residue_code: np.ndarray
    back_end_bits: int = 12
    back_end_span: float = 1.0


@dataclass
class LoopFit:
    a: float
    b: float
    leak1: float
    leak2: float
    offset: float
    residue_gain: float
    residual: float
    equations: int = 0
    instant: float = 0.0

    @property
    def ab(self):
        return self.a * self.b


def checked(x, code, residue_code, back_end_bits):
    try:
        x, code, residue_code = (np.asarray(values, dtype=float) for values in (x, code, residue_code))
    except (TypeError, ValueError) as error:
        raise CodeRecordError(f"the record holds a value that is not a number: {error}") from error
    if x.ndim != 1 or code.shape != x.shape or residue_code.shape != x.shape:
        raise CodeRecordError(f"x, code and residue_code differ in shape: {x.shape}, {code.shape}, "
                              f"{residue_code.shape}")
    if x.size == 0:
        raise CodeRecordError("the record is empty")
    if not np.all(np.isfinite(x)):
        raise CodeRecordError("x holds a value that is not finite")
    for name, values, low, high in (("code", code, 0, loop.ELEMENTS),
                                    ("residue_code", residue_code, *back_end_range(back_end_bits))):
        if not np.all(np.isfinite(values)) or np.any(values != np.round(values)):
            raise CodeRecordError(f"{name} holds a value that is not an integer")
        if values.min() < low or values.max() > high:
            raise CodeRecordError(f"{name} outside {low}..{high}")
    return x, code.astype(int), residue_code.astype(int)


def back_end_range(bits):
    if not 1 <= bits <= 24:
        raise CodeRecordError(f"a back end of {bits} bits")
    return -(2 ** (bits - 1)), 2 ** (bits - 1) - 1


def slope(x):
    """The input's change a cycle at each entry, (x[n+1] - x[n-1]) / 2; the first entry has none and is NaN.

    For a sine of frequency f this is sin(2 pi f T) / (2 pi f) times its derivative, so an instant fitted
    against it reads in cycles within 0.2 % for the bench's 64 samples a period.
    """
    change = np.full(x.size, np.nan)
    change[1:-1] = (x[2:] - x[:-2]) / 2
    return change


def equation_error(parameters, x, level, residue):
    a, b, keep1, keep2, scale, constant, instant = parameters
    v2 = level + scale * residue
    held = x[:-2] + instant * slope(x)[:-2]
    return (v2[2:] - (keep1 + keep2) * v2[1:-1] + keep1 * keep2 * v2[:-2]
            + b * level[1:-1] - (keep1 - a) * b * level[:-2] - a * b * held - constant)


def equation_jacobian(parameters, x, level, residue):
    a, b, keep1, keep2, scale, constant, instant = parameters
    v2 = level + scale * residue
    held = x[:-2] + instant * slope(x)[:-2]
    return np.column_stack([
        b * (level[:-2] - held),
        level[1:-1] - (keep1 - a) * level[:-2] - a * held,
        -v2[1:-1] + keep2 * v2[:-2] - b * level[:-2],
        -v2[1:-1] + keep1 * v2[:-2],
        residue[2:] - (keep1 + keep2) * residue[1:-1] + keep1 * keep2 * residue[:-2],
        -np.ones(x.size - 2),
        -a * b * slope(x)[:-2],
    ])


def linear_estimate(x, level, residue, rows):
    # V2 = L + s r, with V1 eliminated, the DAC at its nominal level L and the input held at the instant t
    # (in cycles) from the one that x was taken at:
    # V2[n+2] = (p1 + p2) V2[n+1] - p1 p2 V2[n] - b L[n+1] + (p1 - a) b L[n] + a b (x[n] + t dx[n]) + c
    regressors = np.column_stack([residue[2:], level[1:-1], residue[1:-1], level[:-2], residue[:-2], x[:-2],
                                  np.ones(x.size - 2), slope(x)[:-2]])[rows]
    if np.linalg.matrix_rank(regressors) < regressors.shape[1]:
        raise CodeRecordError("the record does not excite every coefficient of the fit")
    solution, *_ = np.linalg.lstsq(regressors, level[2:][rows], rcond=None)
    scale = -solution[0]
    if not np.isfinite(scale) or scale <= 0:
        raise CodeRecordError("the fit finds no positive residue scale")
    pole_sum = solution[2] / scale
    pole_product = -solution[4] / scale
    b = pole_sum - solution[1]
    ab = solution[5]
    if not np.isfinite(b) or b <= 0 or ab <= 0:
        raise CodeRecordError(f"the fit finds b = {b:.4g} and a b = {ab:.4g}, not a working loop")
    keep1 = (solution[3] + pole_product + ab) / b
    return np.array([ab / b, b, keep1, pole_sum - keep1, scale, solution[6], solution[7] / ab])


def fit_code_record(x, code, residue_code, back_end_bits=12, back_end_span=1.0):
    x, code, residue_code = checked(x, code, residue_code, back_end_bits)
    if x.size < SHORTEST:
        raise CodeRecordError(f"a record of {x.size} cycles is too short to fit, {SHORTEST} at least")
    level = loop.level(code)
    residue = residue_code * loop.back_end_step(back_end_bits, back_end_span)

    # an equation that meets a residue on the back end's rails would read a clipped V2, so it is left out
    clipped = np.isin(residue_code, back_end_range(back_end_bits))
    rows = ~(clipped[2:] | clipped[1:-1] | clipped[:-2])
    # the first equation's input has no slope
    rows[0] = False
    if rows.sum() < SHORTEST:
        raise CodeRecordError(f"only {rows.sum()} cycles keep the residue off the back end's rails")

    parameters = linear_estimate(x, level, residue, rows)
    for _ in range(GAUSS_NEWTON_STEPS):
        error = equation_error(parameters, x, level, residue)[rows]
        jacobian = equation_jacobian(parameters, x, level, residue)[rows]
        if not (np.all(np.isfinite(error)) and np.all(np.isfinite(jacobian))):
            raise CodeRecordError("the fit did not converge")
        step, *_ = np.linalg.lstsq(jacobian, -error, rcond=None)
        parameters = parameters + step
    if not np.all(np.isfinite(parameters)) or parameters[0] * parameters[1] <= 0 or parameters[4] <= 0:
        raise CodeRecordError("the fit did not converge")

    a, b, keep1, keep2, scale, constant, instant = parameters
    if abs(instant) > LATEST_INSTANT:
        raise CodeRecordError(f"the input fits as held {instant:+.3g} cycles from the instant that x was taken "
                              f"at, more than {LATEST_INSTANT} of a cycle: x and the codes are misaligned")
    error = equation_error(parameters, x, level, residue)[rows]
    # the constant c = b o1 + (1 - p1) o2 and the residual are referred to the input through a b
    return LoopFit(a=float(a), b=float(b), leak1=float(1 - keep1), leak2=float(1 - keep2),
                   offset=float(constant / (a * b)), residue_gain=float(1 / scale),
                   residual=float(np.sqrt(np.mean(error**2)) / abs(a * b)), equations=int(rows.sum()),
                   instant=float(instant))


def pick_words(fit, word=0, step=loop.TRIM_STEP):
    def a_at(target):
        return loop.trimmed_gain(fit.a, word, target, step)

    word_ab = min(WORDS, key=lambda target: abs(a_at(target) * fit.b - 1))
    word_a = min(WORDS, key=lambda target: abs(a_at(target) - 0.5))
    return word_ab, word_a


def write_code_record(path, x, code, residue_code, back_end_bits=12, back_end_span=1.0):
    x, code, residue_code = checked(x, code, residue_code, back_end_bits)
    lines = [TITLE, f"cycles {x.size}", f"back_end_bits {back_end_bits}", f"back_end_span {back_end_span:.9g}",
             " ".join(COLUMNS)]
    lines += [f"{value:.12g} {level} {residue}" for value, level, residue in zip(x, code, residue_code)]
    Path(path).write_text("\n".join(lines) + "\n")


def read_code_record(path):
    try:
        lines = Path(path).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise CodeRecordError(f"cannot read {path}: {error}") from error
    if not lines or lines[0].strip() != TITLE:
        raise CodeRecordError(f"{path} line 1: not a code record (expected '{TITLE}')")

    header = {}
    number = 1
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if tuple(fields) == COLUMNS:
            break
        if len(fields) != 2 or fields[0] not in ("cycles", "back_end_bits", "back_end_span"):
            raise CodeRecordError(f"{path} line {number}: unknown header line '{line.strip()}'")
        header[fields[0]] = fields[1]
    else:
        raise CodeRecordError(f"{path}: no column line '{' '.join(COLUMNS)}'")
    try:
        cycles = int(header["cycles"])
        bits = int(header["back_end_bits"])
        span = float(header["back_end_span"])
    except KeyError as error:
        raise CodeRecordError(f"{path}: the header does not declare {error.args[0]}") from error
    except ValueError as error:
        raise CodeRecordError(f"{path}: unreadable header value: {error}") from error
    if cycles < 1 or not 1 <= bits <= 24 or not (np.isfinite(span) and span > 0):
        raise CodeRecordError(f"{path}: header declares {cycles} cycles, {bits} bits and a span of {span:g}")
    low, high = back_end_range(bits)
    x, code, residue_code = [], [], []
    for number, line in enumerate(lines[number:], start=number + 1):
        if not line.strip():
            continue
        fields = line.split()
        try:
            if len(fields) != len(COLUMNS):
                raise ValueError(f"{len(fields)} fields")
            value, level, residue = float(fields[0]), int(fields[1]), int(fields[2])
        except ValueError as error:
            raise CodeRecordError(f"{path} line {number}: garbled ({error}): '{line.strip()}'") from error
        if not np.isfinite(value):
            raise CodeRecordError(f"{path} line {number}: x is not finite")
        if not 0 <= level <= loop.ELEMENTS:
            raise CodeRecordError(f"{path} line {number}: code {level} outside 0..{loop.ELEMENTS}")
        if not low <= residue <= high:
            raise CodeRecordError(f"{path} line {number}: residue code {residue} outside {low}..{high}")
        x.append(value)
        code.append(level)
        residue_code.append(residue)
    if len(x) != cycles:
        raise CodeRecordError(f"{path}: {len(x)} cycles against the {cycles} that the header declares")
    return CodeRecord(np.array(x), np.array(code), np.array(residue_code), bits, span)


def bench_input(instants):
    return BENCH_AMPLITUDE * np.sin(2 * np.pi * BENCH_FREQUENCY * instants + BENCH_PHASE)


def from_loop_record(path, reset_cycles=4, settle_cycles=16, cycles=128):
    first = reset_cycles + settle_cycles
    try:
        figures = loop_post.cycles(loop_post.read_record(path), first, cycles)
    except loop_post.RecordError as error:
        message = str(error)
        raise CodeRecordError(message if str(path) in message else f"{path}: {message}") from error

    # cycles() reads two cycles ahead of the first to prime the cancellation, which the fit does not need
    instants = (first + np.arange(cycles)) * loop_post.PERIOD + loop_post.P1_FALL
    code = figures["count"][2:].astype(int)
    step = loop.back_end_step(loop_post.BACK_END_BITS, loop_post.BACK_END_RANGE)
    residue_code = np.round(loop_post.quantize(figures["residue"][2:]) / step).astype(int)
    return bench_input(instants), code, residue_code


def figure_lines(fit, word_ab, word_a, prefix=""):
    """The fit and its words as 'name = value' lines; the instant in ns at the 8 MHz clock."""
    values = [("fit_a", f"{fit.a:.6f}"), ("fit_b", f"{fit.b:.6f}"), ("fit_ab", f"{fit.ab:.6f}"),
              ("fit_leak1_pct", f"{100 * fit.leak1:.4f}"), ("fit_leak2_pct", f"{100 * fit.leak2:.4f}"),
              ("fit_offset_mv", f"{1e3 * fit.offset:.4f}"), ("fit_residue_gain", f"{fit.residue_gain:.5f}"),
              ("fit_residual_uv", f"{1e6 * fit.residual:.2f}"),
              ("fit_instant_ns", f"{1e9 * loop_post.PERIOD * fit.instant:.3f}"),
              ("word_ab", f"{word_ab}"), ("word_a", f"{word_a}")]
    return [f"{prefix}{name} = {value}" for name, value in values]


class Parser(argparse.ArgumentParser):
    def error(self, message):
        print(f"coderecord: {message}", file=sys.stderr)
        sys.exit(1)


def main(argv=None):
    parser = Parser(description="loop coefficients and trim words from a code record")
    source = parser.add_mutually_exclusive_group(required=True)
    source.add_argument("--record", help="a code record file")
    source.add_argument("--loop-record", help="the loop bench's loop.txt")
    parser.add_argument("--word", type=int, default=0, help="the trim word the record was taken at")
    parser.add_argument("--reset-cycles", type=int, default=4)
    parser.add_argument("--settle-cycles", type=int, default=16)
    parser.add_argument("--cycles", type=int, default=128)
    args = parser.parse_args(argv)

    try:
        if args.word not in WORDS:
            raise CodeRecordError(f"trim word {args.word} outside -8..7")
        if args.record:
            record = read_code_record(args.record)
        else:
            record = CodeRecord(*from_loop_record(args.loop_record, args.reset_cycles, args.settle_cycles,
                                                  args.cycles), loop_post.BACK_END_BITS, loop_post.BACK_END_RANGE)
        fit = fit_code_record(*record)
        word_ab, word_a = pick_words(fit, args.word)
    except CodeRecordError as error:
        print(f"coderecord: {error}", file=sys.stderr)
        return 1

    for line in figure_lines(fit, word_ab, word_a):
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
