"""The trim that a receiver of the codes alone would set, judged on the first integrator.

Run after loop_post.py on the loop bench's record: the code-record fit (model/coderecord.py) picks the word for
a alone from the record, and int1_trim's 64-cycle fit measures the first integrator's gain error at that word,
on the same corner and netlists.
"""
import argparse
import importlib.util
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
# the project's root ahead of this folder, whose model.py would hide the model package
sys.path.insert(0, str(ROOT))
from model import coderecord  # noqa: E402


def int1_trim():
    """The INT1 block bench, which loads libngspice."""
    spec = importlib.util.spec_from_file_location("int1_trim", ROOT / "benches" / "int1_trim.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


HEADER_KEYWORDS = (".lib", ".include", ".option", ".temp", ".param")


def corner_header(folder, header):
    """The corner's models, temperature and supply for the INT1 deck.

    signoff names $SIGNOFF_HEADER to a deck bench's post but writes no file there; the deck that it ran, run.sp,
    opens with the same lines ahead of its cells, and they are taken from it.
    """
    if Path(header).is_file():
        return Path(header)
    deck = folder / "run.sp"
    try:
        lines = deck.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise ValueError(f"no header at {header}, and cannot read {deck}: {error}") from error
    kept = []
    for number, line in enumerate(lines[1:], start=2):
        if line.split()[:2] == [".include", "cells.spice"]:
            break
        if line.strip() and not line.startswith("*") and not line.startswith(HEADER_KEYWORDS):
            raise ValueError(f"{deck} line {number}: '{line}' ahead of the cells is not a model, option, "
                             f"temperature or parameter line")
        kept.append(line)
    else:
        raise ValueError(f"{deck}: no '.include cells.spice' line")
    if not any(line.startswith(".lib") for line in kept):
        raise ValueError(f"{deck}: no model library ahead of the cells")
    path = folder / "code_trim" / "header.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join([f"* corner lines of {deck.name}"] + kept) + "\n")
    return path


class Parser(argparse.ArgumentParser):
    def error(self, message):
        print(f"code_trim: {message}", file=sys.stderr)
        sys.exit(1)


def main(argv=None):
    parser = Parser(description="gain error at the code-record fit's trim word")
    parser.add_argument("--record-word", type=int, required=True, help="the trim word the loop deck holds")
    parser.add_argument("--reset-cycles", type=int, default=4)
    parser.add_argument("--settle-cycles", type=int, default=16)
    parser.add_argument("--cycles", type=int, default=128)
    args = parser.parse_args(argv)

    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as error:
        print(f"code_trim: {error.args[0]} is not set", file=sys.stderr)
        return 1
    except ValueError as error:
        print(f"code_trim: SIGNOFF_VDD: {error}", file=sys.stderr)
        return 1
    try:
        if args.record_word not in coderecord.WORDS:
            raise coderecord.CodeRecordError(f"trim word {args.record_word} outside -8..7")
        record = coderecord.from_loop_record(folder / "loop.txt", args.reset_cycles, args.settle_cycles,
                                             args.cycles)
        header = corner_header(folder, header)
        fit = coderecord.fit_code_record(*record)
        word_ab, word_a = coderecord.pick_words(fit, args.record_word)
    except ValueError as error:
        print(f"code_trim: {error}", file=sys.stderr)
        return 1

    try:
        error = int1_trim().gain_error_at(word_a, folder / "code_trim", header, netlist, vdd)
    except (RuntimeError, ValueError) as failure:
        print(f"code_trim: {failure}", file=sys.stderr)
        return 1

    for line in coderecord.figure_lines(fit, word_ab, word_a, prefix="code_"):
        print(line)
    print(f"code_trim_gain_error_pct = {100 * error:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
