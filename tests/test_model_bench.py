import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

# the bench is loaded under another name, because `model` is the package
specification = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(specification)
specification.loader.exec_module(bench)


def test_slew_rate_of_a_ramp_in_either_direction():
    time = np.linspace(0, 40e-9, 4001)
    ramp = np.clip((time - 1e-9) * 90e6, 0, 0.7)
    rate, step = bench.slew_rate(time, ramp, 0.0, 40e-9)
    assert rate == pytest.approx(90e6, rel=1e-3) and step == pytest.approx(0.7)
    rate, step = bench.slew_rate(time, -ramp, 0.0, 40e-9)
    assert rate == pytest.approx(90e6, rel=1e-3) and step == pytest.approx(-0.7)


def test_a_kick_against_the_step_is_not_a_slew_rate():
    time = np.linspace(0, 40e-9, 4001)
    output = np.clip((time - 3e-9) * 90e6, 0, 0.7) - 0.2 * ((time > 1e-9) & (time < 2e-9))
    assert bench.slew_rate(time, output, 0.0, 40e-9)[0] == pytest.approx(90e6, rel=1e-3)


def test_a_step_too_small_fails():
    time = np.linspace(0, 40e-9, 401)
    with pytest.raises(RuntimeError):
        bench.slew_rate(time, 0.01 * (time > 5e-9), 0.0, 40e-9)


@pytest.mark.parametrize("margin", [60.0, 75.0, 85.0])
def test_phase_margin_of_a_two_pole_loop(margin):
    frequency = np.logspace(2, 9.5, 751)
    crossover = 30e6
    second = crossover * np.tan(np.radians(margin))
    unity = crossover * np.sqrt(1 + (crossover / second) ** 2)
    # a dominant pole at 100 kHz rather than at the origin, as in the amplifier
    loop = unity / (1e5 + 1j * frequency) / (1 + 1j * frequency / second)
    found = bench.crossing(frequency, np.abs(loop))
    assert found == pytest.approx(crossover, rel=0.01)
    assert bench.phase_margin(frequency, loop, found) == pytest.approx(margin, abs=0.3)


def test_swept_range_of_a_tanh_output():
    vin = np.linspace(-0.02, 0.02, 801)
    # gain 300 at the centre, 0.8 V on the positive side and 0.6 V on the negative
    vout = np.where(vin > 0, 0.8 * np.tanh(300 * vin / 0.8), 0.6 * np.tanh(300 * vin / 0.6))
    low, high = bench.swept_range(vin, vout)
    # the gain of A tanh(g x / A) is a tenth of g where tanh^2 = 0.9
    assert high == pytest.approx(0.8 * np.sqrt(0.9), abs=2e-3)
    assert low == pytest.approx(-0.6 * np.sqrt(0.9), abs=2e-3)


@pytest.mark.parametrize("vin, vout", [
    (np.linspace(-1, 1, 11), np.linspace(-1, 1, 11)),
    (np.linspace(-1, 1, 11)[::-1], np.tanh(10 * np.linspace(-1, 1, 11))),
    (np.linspace(-1, 1, 11), np.r_[np.tanh(10 * np.linspace(-1, 1, 10)), np.nan]),
    (np.linspace(-1, 1, 3), np.linspace(-1, 1, 3)),
])
def test_a_bad_sweep_fails(vin, vout):
    with pytest.raises(RuntimeError):
        bench.swept_range(vin, vout)


def test_a_long_include_stays_on_one_line(tmp_path):
    # a fault's run folder under a temporary clone gave a header path of over 100 characters at slow_cold
    header = tmp_path / ("x" * 120) / "header.spice"
    deck = bench.model_decks.ota1_deck(header, tmp_path / "cells.spice", 1.14)
    assert f".include {header}\n" in deck
    assert all(not line.startswith("+") or not previous.startswith(".include")
               for previous, line in zip(deck.splitlines(), deck.splitlines()[1:]))
