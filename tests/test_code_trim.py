import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests" / "cases"))
from model import loop  # noqa: E402
import make_loop_cases  # noqa: E402

spec = importlib.util.spec_from_file_location("code_trim", ROOT / "benches" / "code_trim.py")
code_trim = importlib.util.module_from_spec(spec)
spec.loader.exec_module(code_trim)

HEADER = """* run at ss, 1.14 V, -40 C
.lib /kit/models/cornerMOSlv.lib mos_ss
.include /kit/models/sg13g2_bondpad.lib
.option seed=1
.temp -40
.param vdd=1.14
.include cells.spice
.subckt int1 VDD VSS
.ends
"""


def test_header_from_the_run_deck(tmp_path):
    (tmp_path / "run.sp").write_text(HEADER)
    path = code_trim.corner_header(tmp_path, tmp_path / "header.spice")
    lines = path.read_text().splitlines()
    assert lines[1:] == HEADER.splitlines()[1:6]
    assert path.parent == tmp_path / "code_trim"


def test_an_existing_header_is_used(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".lib x mos_tt\n")
    assert code_trim.corner_header(tmp_path, header) == header


@pytest.mark.parametrize("text, message", [
    (HEADER.split(".include cells.spice")[0], "no '.include cells.spice'"),
    (HEADER.replace(".temp -40", "vdd vdd 0 1.14"), "line 5: 'vdd vdd 0 1.14'"),
    (HEADER.replace(".lib /kit/models/cornerMOSlv.lib mos_ss", "* no models"), "no model library"),
    (None, "cannot read"),
])
def test_a_damaged_run_deck_fails(tmp_path, text, message):
    if text is not None:
        (tmp_path / "run.sp").write_text(text)
    with pytest.raises(ValueError, match=message):
        code_trim.corner_header(tmp_path, tmp_path / "header.spice")


def write_loop(folder, cycles=148):
    instants = np.arange(cycles) * make_loop_cases.PERIOD + 55e-9
    x = 0.25 * np.sin(2 * np.pi * 125e3 * instants + np.radians(30))
    result = loop.simulate(loop.LoopParameters(), x)
    zero = np.zeros(cycles)
    make_loop_cases.write(folder / "loop.txt",
                          make_loop_cases.record(result["v2"], result["code"], result["residue"], zero, zero))


@pytest.mark.parametrize("environment, arguments, message", [
    ({}, ["--record-word", "-2"], "SIGNOFF_DIR is not set"),
    ({"SIGNOFF_VDD": "x"}, ["--record-word", "-2"], "SIGNOFF_VDD"),
    ({}, ["--record-word", "9"], "outside -8..7"),
    ({"loop": False}, ["--record-word", "-2"], "cannot read"),
    ({"run": False}, ["--record-word", "-2"], "run.sp"),
])
def test_bad_inputs_fail_in_one_line(tmp_path, monkeypatch, capsys, environment, arguments, message):
    values = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
              "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"), "SIGNOFF_VDD": "1.2"}
    if message.endswith("not set"):
        values.pop("SIGNOFF_DIR")
    values.update({key: value for key, value in environment.items() if key.startswith("SIGNOFF")})
    for key in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(key, raising=False)
    for key, value in values.items():
        monkeypatch.setenv(key, value)
    if environment.get("loop", True):
        write_loop(tmp_path)
    if environment.get("run", True):
        (tmp_path / "run.sp").write_text(HEADER)
    assert code_trim.main(arguments) == 1
    error = capsys.readouterr().err
    assert error.startswith("code_trim: ") and error.count("\n") == 1
    assert message in error


@pytest.mark.parametrize("arguments", [[], ["--record-word", "x"], ["--record-word", "-2", "--cycles"]])
def test_bad_arguments_fail_in_one_line(arguments, capsys):
    with pytest.raises(SystemExit) as stop:
        code_trim.main(arguments)
    assert stop.value.code == 1
    assert capsys.readouterr().err.count("\n") == 1
