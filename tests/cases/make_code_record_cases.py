"""Writes the code records that tests/test_coderecord.py reads."""
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parents[1]))
from model import coderecord, loop  # noqa: E402

CYCLES = 128
WORD = -2
PARAMETERS = loop.LoopParameters(a=0.5 * 1.008, b=2 * 0.993, leak1=0.002, leak2=0.003, offset1=0.4e-3,
                                 residue_gain=8 * 0.99)


def known():
    x = loop.sine(CYCLES, phase=0.3)
    result = loop.simulate(PARAMETERS, x)
    return x, result["code"], result["residue_code"]


def main():
    path = HERE / "code_known.txt"
    coderecord.write_code_record(path, *known())
    lines = path.read_text().splitlines()

    # data start on line 6, after the title, three header lines and the column line
    damaged = {
        "code_truncated.txt": lines[:-10],
        "code_cut_line.txt": lines[:-1] + [lines[-1].split()[0]],
        "code_garbled.txt": lines[:40] + [lines[40].replace(lines[40].split()[0], "0.1.2", 1)] + lines[41:],
        "code_level_range.txt": lines[:50] + [" ".join(lines[50].split()[:1] + ["31"] + lines[50].split()[2:])]
        + lines[51:],
        "code_residue_range.txt": lines[:60] + [" ".join(lines[60].split()[:2] + ["2048"])] + lines[61:],
        "code_no_bits.txt": [line for line in lines if not line.startswith("back_end_bits")],
    }
    for name, content in damaged.items():
        (HERE / name).write_text("\n".join(content) + "\n")


if __name__ == "__main__":
    main()
