import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests" / "cases"))
from model import coderecord, loop  # noqa: E402
import make_code_record_cases  # noqa: E402
import make_loop_cases  # noqa: E402

CASES = ROOT / "tests" / "cases"

# 2^14 cycles of the -6 dBFS 125 kHz sine into the 12-bit back end, as the model bench runs the loop
CYCLES = 2**14
TOLERANCE = 5e-4


def record(parameters, cycles=CYCLES):
    x = loop.sine(cycles, phase=0.4)
    result = loop.simulate(parameters, x)
    return x, result["code"], result["residue_code"]


@pytest.mark.parametrize("residue_gain", [8.0, 8 * 0.987, 8 * 1.013])
@pytest.mark.parametrize("a, b, leak1, leak2", [
    (0.5 * 1.012, 2 * 0.99, 0.003, 0.004),
    (0.5 * 0.985, 2 * 1.006, 0.006, 0.001),
])
def test_fit_recovers_the_loop(a, b, leak1, leak2, residue_gain):
    parameters = loop.LoopParameters(a=a, b=b, leak1=leak1, leak2=leak2, offset1=0.5e-3, residue_gain=residue_gain)
    fit = coderecord.fit_code_record(*record(parameters))
    assert fit.a == pytest.approx(a, rel=TOLERANCE)
    assert fit.b == pytest.approx(b, rel=TOLERANCE)
    assert 1 - fit.leak1 == pytest.approx(1 - leak1, rel=TOLERANCE)
    assert 1 - fit.leak2 == pytest.approx(1 - leak2, rel=TOLERANCE)
    assert fit.residue_gain == pytest.approx(residue_gain, rel=TOLERANCE)
    assert fit.offset == pytest.approx(0.5e-3 / a, rel=0.01)
    # the back end's step, 244 uV, divided by the residue gain and spread by the loop's equation
    assert 5e-6 < fit.residual < 50e-6


def test_fit_separates_the_offsets():
    # c = b o1 + (1 - p1) o2, referred to the input through a b
    parameters = loop.LoopParameters(leak1=0.01, offset1=-1e-3, offset2=2e-3)
    fit = coderecord.fit_code_record(*record(parameters, 4096))
    assert fit.offset == pytest.approx((2 * -1e-3 + 0.01 * 2e-3) / 1.0, rel=0.01)


def test_fit_leaves_out_a_clipped_residue():
    # a residue limited to 0.1 V into a back end of 0.2 V span sits on the rails about a quarter of the time
    parameters = loop.LoopParameters(a=0.505, b=1.99, leak1=0.002, residue_limit=0.1, back_end_span=0.2)
    x, code, residue_code = record(parameters, 4096)
    assert np.isin(residue_code, (-2048, 2047)).sum() > 500
    fit = coderecord.fit_code_record(x, code, residue_code, back_end_span=0.2)
    assert fit.a == pytest.approx(0.505, rel=TOLERANCE)
    assert fit.b == pytest.approx(1.99, rel=TOLERANCE)
    assert 1 - fit.leak1 == pytest.approx(0.998, rel=TOLERANCE)
    assert fit.equations < 4096 * 0.6


def test_these_records_would_bias_a_fit_that_assumed_a_residue_gain_of_8():
    # the same equation with V2 = level + residue / 8 taken as known reads b about 1.3% high when G is 1.3% low
    x, code, residue_code = record(loop.LoopParameters(residue_gain=8 * 0.987), 4096)
    level = loop.level(code)
    v2 = level + residue_code / 4096 / 8
    regressors = np.column_stack([v2[1:-1], v2[:-2], level[1:-1], level[:-2], x[:-2], np.ones(x.size - 2)])
    solution, *_ = np.linalg.lstsq(regressors, v2[2:], rcond=None)
    assert -solution[2] / 2 - 1 == pytest.approx(0.013, abs=0.002)
    assert coderecord.fit_code_record(x, code, residue_code).b == pytest.approx(2.0, rel=TOLERANCE)


def hand_fit(a, b):
    return coderecord.LoopFit(a=a, b=b, leak1=0.0, leak2=0.0, offset=0.0, residue_gain=8.0, residual=0.0)


@pytest.mark.parametrize("a, b, word, expected", [
    # a 1.2% high, b 1% low: a b is 0.19% high, so a alone wants +2 and a b stays at 0
    (0.5 * 1.012, 2 * 0.99, 0, (0, 2)),
    # a 1.7% low, b 0.6% high: a b is 1.1% low, so -2, and a alone wants -3
    (0.5 * 0.983, 2 * 1.006, 0, (-2, -3)),
    # the same loops measured at word -2, as the loop bench runs
    (0.5 * 1.012 / 0.99, 2 * 0.99, -2, (0, 2)),
    (0.5 * 0.983 / 0.99, 2 * 1.006, -2, (-2, -3)),
    # beyond the trim range
    (0.5 * 1.06, 2.0, 0, (7, 7)),
    (0.5 * 0.94, 2.0, 0, (-8, -8)),
])
def test_pick_words(a, b, word, expected):
    assert coderecord.pick_words(hand_fit(a, b), word) == expected


@pytest.mark.parametrize("a, b", [(0.5 * 1.012, 2 * 0.99), (0.5 * 0.983, 2 * 1.006)])
def test_trim_search_brings_each_target_nearest(a, b):
    measured_at = 1
    parameters = loop.LoopParameters(a=loop.trimmed_gain(a, 0, measured_at), b=b, leak1=0.002, leak2=0.003)
    word_ab, word_a = coderecord.pick_words(coderecord.fit_code_record(*record(parameters, 4096)), measured_at)

    def a_at(word):
        return loop.trimmed_gain(a, 0, word)

    assert all(abs(a_at(word_a) - 0.5) <= abs(a_at(other) - 0.5) for other in range(-8, 8))
    assert all(abs(a_at(word_ab) * b - 1) <= abs(a_at(other) * b - 1) for other in range(-8, 8))
    assert abs(a_at(word_a) / 0.5 - 1) < 0.0026
    assert word_a != word_ab
    assert np.sign(word_a) == np.sign(a - 0.5)


@pytest.mark.parametrize("change", [
    lambda x, code, residue: (x[:-1], code, residue),
    lambda x, code, residue: (x, np.where(np.arange(code.size) == 9, 31, code), residue),
    lambda x, code, residue: (x, np.where(np.arange(code.size) == 9, -1, code), residue),
    lambda x, code, residue: (x, code, np.where(np.arange(code.size) == 9, 2048, residue)),
    lambda x, code, residue: (x, code + 0.5, residue),
    lambda x, code, residue: (np.where(np.arange(x.size) == 9, np.nan, x), code, residue),
    lambda x, code, residue: (x[:8], code[:8], residue[:8]),
    lambda x, code, residue: (np.zeros_like(x), np.full(code.size, 15), np.zeros_like(residue)),
    lambda x, code, residue: (x, np.where(np.arange(code.size) == 9, "x", code.astype(str)), residue),
])
def test_fit_refuses_a_bad_record(change):
    with pytest.raises(coderecord.CodeRecordError):
        coderecord.fit_code_record(*change(*record(loop.LoopParameters(), 256)))


def test_code_record_round_trip(tmp_path):
    x, code, residue_code = record(loop.LoopParameters(), 300)
    path = tmp_path / "record.txt"
    coderecord.write_code_record(path, x, code, residue_code, back_end_bits=12, back_end_span=1.0)
    read = coderecord.read_code_record(path)
    assert read.x == pytest.approx(x, abs=1e-12)
    assert np.array_equal(read.code, code) and np.array_equal(read.residue_code, residue_code)
    assert (read.back_end_bits, read.back_end_span) == (12, 1.0)


def test_committed_code_record_matches_its_generator(tmp_path):
    path = tmp_path / "code_known.txt"
    coderecord.write_code_record(path, *make_code_record_cases.known())
    assert path.read_text() == (CASES / "code_known.txt").read_text()


def test_known_code_record_fit():
    fit = coderecord.fit_code_record(*coderecord.read_code_record(CASES / "code_known.txt"))
    parameters = make_code_record_cases.PARAMETERS
    assert fit.a == pytest.approx(parameters.a, rel=1e-3)
    assert fit.b == pytest.approx(parameters.b, rel=1e-3)
    assert fit.residue_gain == pytest.approx(parameters.residue_gain, rel=1e-3)


@pytest.mark.parametrize("case, message", [
    ("code_truncated.txt", "118 cycles against the 128"),
    ("code_cut_line.txt", "line 133: garbled"),
    ("code_garbled.txt", "line 41: garbled"),
    ("code_level_range.txt", "line 51: code 31"),
    ("code_residue_range.txt", "line 61: residue code 2048"),
    ("code_no_bits.txt", "back_end_bits"),
    ("loop_known.txt", "line 1: not a code record"),
    ("none.txt", "cannot read"),
])
def test_damaged_code_records_fail(case, message):
    with pytest.raises(coderecord.CodeRecordError, match=message):
        coderecord.read_code_record(CASES / case)


def test_extra_lines_fail(tmp_path):
    path = tmp_path / "record.txt"
    coderecord.write_code_record(path, *record(loop.LoopParameters(), 64))
    path.write_text(path.read_text() + "0.1 15 3\n")
    with pytest.raises(coderecord.CodeRecordError, match="65 cycles against the 64"):
        coderecord.read_code_record(path)


def bench_loop(parameters, cycles):
    # the model run at the bench's sampling instants, written as the loop deck would write it
    instants = np.arange(cycles) * make_loop_cases.PERIOD + 55e-9
    x = 0.25 * np.sin(2 * np.pi * 125e3 * instants + np.radians(30))
    result = loop.simulate(parameters, x)
    zero = np.zeros(cycles)
    columns = make_loop_cases.record(result["v2"], result["code"], result["residue"], zero, zero)
    return x, result, columns


def test_from_loop_record(tmp_path):
    parameters = loop.LoopParameters(a=0.5 * 1.01, b=2 * 0.992, leak1=0.002, leak2=0.004, residue_gain=7.9)
    x, result, columns = bench_loop(parameters, 4 + 16 + 128)
    path = tmp_path / "loop.txt"
    make_loop_cases.write(path, columns)

    read_x, code, residue_code = coderecord.from_loop_record(path)
    assert read_x == pytest.approx(x[20:], abs=1e-12)
    assert np.array_equal(code, result["code"][20:])
    assert np.array_equal(residue_code, result["residue_code"][20:])

    fit = coderecord.fit_code_record(read_x, code, residue_code)
    assert fit.a == pytest.approx(parameters.a, rel=1e-3)
    assert fit.b == pytest.approx(parameters.b, rel=1e-3)
    assert fit.residue_gain == pytest.approx(7.9, rel=1e-3)


@pytest.mark.parametrize("case", ["loop_garbled.txt", "loop_truncated.txt", "loop_no_gate.txt", "none.txt"])
def test_from_a_damaged_loop_record_fails(case):
    with pytest.raises(coderecord.CodeRecordError):
        coderecord.from_loop_record(CASES / case, 0, 2, 4)


def printed(capsys):
    return dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())


NAMES = ["fit_a", "fit_b", "fit_ab", "fit_leak1_pct", "fit_leak2_pct", "fit_offset_mv", "fit_residue_gain",
         "fit_residual_uv", "fit_instant_ns", "word_ab", "word_a"]


def test_command_on_a_loop_record(tmp_path, capsys):
    parameters = loop.LoopParameters(a=0.5 * 1.01 / 0.99, b=2 * 0.992)
    path = tmp_path / "loop.txt"
    make_loop_cases.write(path, bench_loop(parameters, 148)[2])
    assert coderecord.main(["--loop-record", str(path), "--word", "-2"]) == 0
    figures = printed(capsys)
    assert list(figures) == NAMES
    assert float(figures["fit_a"]) == pytest.approx(parameters.a, rel=1e-3)
    assert float(figures["fit_ab"]) == pytest.approx(parameters.a * parameters.b, rel=1e-3)
    assert float(figures["fit_residue_gain"]) == pytest.approx(8.0, rel=1e-3)
    # a is 1% high at word 0, a b 0.2% high
    assert (int(figures["word_ab"]), int(figures["word_a"])) == (0, 2)


def test_command_on_a_code_record(capsys):
    assert coderecord.main(["--record", str(CASES / "code_known.txt"), "--word", "-2"]) == 0
    figures = printed(capsys)
    assert list(figures) == NAMES
    assert float(figures["fit_leak2_pct"]) == pytest.approx(0.3, abs=0.05)
    assert (int(figures["word_ab"]), int(figures["word_a"])) == (-2, 0)


@pytest.mark.parametrize("arguments", [
    ["--record", str(CASES / "code_garbled.txt")],
    ["--record", str(CASES / "none.txt")],
    ["--loop-record", str(CASES / "loop_truncated.txt")],
    ["--record", str(CASES / "code_known.txt"), "--word", "8"],
])
def test_command_fails_in_one_line(arguments, capsys):
    assert coderecord.main(arguments) == 1
    error = capsys.readouterr().err
    assert error.startswith("coderecord: ") and error.count("\n") == 1


@pytest.mark.parametrize("arguments", [[], ["--record", "a", "--loop-record", "b"], ["--record", "a", "--word", "x"]])
def test_command_fails_on_bad_arguments(arguments, capsys):
    with pytest.raises(SystemExit) as stop:
        coderecord.main(arguments)
    assert stop.value.code == 1
    assert capsys.readouterr().err.count("\n") == 1


@pytest.mark.parametrize("change", [
    lambda x, code, residue: (x, code, -residue),
    lambda x, code, residue: (x, code, np.roll(residue, 1)),
    lambda x, code, residue: (x, np.random.default_rng(4).integers(0, 31, code.size), residue),
])
def test_fit_refuses_a_swapped_or_shifted_residue(change):
    with pytest.raises(coderecord.CodeRecordError):
        coderecord.fit_code_record(*change(*record(loop.LoopParameters(), 4096)))


def test_an_input_a_cycle_late_is_refused():
    # on a sine a whole cycle's shift fits as an instant, which the fit holds to a quarter cycle
    x, code, residue_code = record(loop.LoopParameters(), 4096)
    aligned = coderecord.fit_code_record(x, code, residue_code)
    assert aligned.residual < 30e-6
    with pytest.raises(coderecord.CodeRecordError, match="misaligned"):
        coderecord.fit_code_record(np.roll(x, 1), code, residue_code)


@pytest.mark.parametrize("late", [0.5e-9, -0.5e-9])
@pytest.mark.parametrize("residue_gain", [8.0, 8 * 0.987])
def test_fit_recovers_the_loop_from_an_input_held_off_its_instant(late, residue_gain):
    # the capacitors hold the input 0.5 ns after (or before) the instant that x was taken at
    a, b, leak1, leak2 = 0.5 * 1.012, 2 * 0.99, 0.003, 0.004
    parameters = loop.LoopParameters(a=a, b=b, leak1=leak1, leak2=leak2, offset1=0.5e-3, residue_gain=residue_gain)
    x = loop.sine(CYCLES, phase=0.4)
    held = loop.sine(CYCLES, phase=0.4 + 2 * np.pi * 125e3 * late)
    result = loop.simulate(parameters, held)
    fit = coderecord.fit_code_record(x, result["code"], result["residue_code"])
    assert fit.a == pytest.approx(a, rel=TOLERANCE)
    assert fit.b == pytest.approx(b, rel=TOLERANCE)
    assert 1 - fit.leak1 == pytest.approx(1 - leak1, rel=TOLERANCE)
    assert 1 - fit.leak2 == pytest.approx(1 - leak2, rel=TOLERANCE)
    assert fit.residue_gain == pytest.approx(residue_gain, rel=TOLERANCE)
    assert fit.instant * 125e-9 == pytest.approx(late, abs=0.03e-9)


def test_a_late_input_moves_a_fit_without_the_instant():
    # without the instant term a sample 0.5 ns late reads a about 0.3 % off; the record is the same as above
    parameters = loop.LoopParameters(a=0.5, b=2.0)
    x = loop.sine(CYCLES, phase=0.4)
    result = loop.simulate(parameters, loop.sine(CYCLES, phase=0.4 + 2 * np.pi * 125e3 * 0.5e-9))
    level = loop.level(result["code"])
    v2 = level + result["residue_code"] * loop.back_end_step() / 8
    regressors = np.column_stack([v2[1:-1], v2[:-2], level[1:-1], level[:-2], x[:-2], np.ones(x.size - 2)])
    solution, *_ = np.linalg.lstsq(regressors, v2[2:], rcond=None)
    assert abs(solution[4] / 1.0 - 1) > 0.002
    fit = coderecord.fit_code_record(x, result["code"], result["residue_code"])
    assert fit.a * fit.b == pytest.approx(1.0, rel=TOLERANCE)
