import json
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import loop, loopbench, noise, run  # noqa: E402


def test_draws_are_fixed_and_sized():
    base = loop.LoopParameters()
    one = loopbench.drawn(base, 3, 0.01)
    again = loopbench.drawn(base, 3, 0.01)
    other = loopbench.drawn(base, 4, 0.01)
    assert np.array_equal(one.units, again.units)
    assert not np.array_equal(one.units, other.units)
    assert np.std(one.units - 1) == pytest.approx(0.01, rel=0.5)
    assert np.std(one.thresholds - loop.THRESHOLDS) == pytest.approx(loopbench.OFFSET_SIGMA, rel=0.5)


def test_noise_is_added_in_integrator_units():
    params = loop.LoopParameters(a=0.5, b=2.0)
    first, second = loopbench.noisy(params, (1e-8, 4e-8), 2 ** 15, 9)
    assert np.var(first) == pytest.approx(0.25 * 1e-8, rel=0.05)
    assert np.var(second) == pytest.approx(4.0 * 4e-8, rel=0.05)
    assert loopbench.noisy(params, None, 16, 9) == (None, None)


def test_sndr_of_a_known_error():
    n = np.arange(2 ** 12)
    signal = 0.25 * np.sin(2 * np.pi * 125e3 / 8e6 * n)
    error = 0.25e-3 * np.sin(2 * np.pi * 250e3 / 8e6 * n)
    assert loopbench.sndr_of(signal + error) == pytest.approx(60.0, abs=0.01)
    assert loopbench.sndr_of(signal + 2 * error) == pytest.approx(60.0 - 6.02, abs=0.01)


def test_ideal_loop_after_trim():
    sndr, word_ab, word_a, fit = loopbench.trimmed(loop.LoopParameters(), 0.5, loop.sine(4098), None, 1)
    assert word_ab == 0 and word_a == 0
    assert sndr > 85


def test_dwa_noise_falls_with_the_mismatch():
    base = loop.LoopParameters()
    small = loopbench.dwa_noise(base, 0.5, cycles=4096, sigma=0.001)
    large = loopbench.dwa_noise(base, 0.5, cycles=4096, sigma=0.004)
    # in-band power goes with the square of the unit sigma, 12 dB for a factor of 4
    assert large - small == pytest.approx(12.04, abs=1.0)
    with pytest.raises(ValueError):
        loopbench.dwa_noise(base, 0.5, cycles=4096, sigma=0.0)


def parameters_file(tmp_path, **changes):
    found = {"a_fit": 0.5, "b": 2.0, "leak1": 0.0, "leak2": 0.0, "residue_gain": 8.0, "residue_limit": 0.6,
             "thresholds": loop.THRESHOLDS.tolist(), "c2": 0.0, "c3": 0.0,
             "v1_limit": 0.8, "v2_limit": 0.9, "ktc1_variance": 1e-9, "ktc2_variance": 1e-9}
    found.update(changes)
    path = tmp_path / "params.json"
    path.write_text(json.dumps(found))
    return path


def test_bench_input_phase():
    x = run.bench_input(3)
    t = (4 + np.arange(3)) * 125e-9 + 55e-9
    assert np.allclose(x, 0.25 * np.sin(2 * np.pi * 125e3 * t + np.pi / 6))


def test_run_command(tmp_path, capsys):
    assert run.main(["--params", str(parameters_file(tmp_path)), "--word", "0"]) == 0
    value = float(capsys.readouterr().out.split("=")[1])
    assert value > 85
    # a first-integrator gain 2 % low leaves first-order flash error in band
    assert run.main(["--params", str(parameters_file(tmp_path, a_fit=0.49)), "--word", "0"]) == 0
    assert float(capsys.readouterr().out.split("=")[1]) < value - 10


def test_run_command_rejects_bad_input(tmp_path):
    path = tmp_path / "params.json"
    path.write_text("{ not json")
    assert run.main(["--params", str(path)]) == 1
    assert run.main(["--params", str(tmp_path / "none.json")]) == 1
    broken = json.loads(parameters_file(tmp_path).read_text())
    del broken["b"]
    path.write_text(json.dumps(broken))
    assert run.main(["--params", str(path)]) == 1
    assert run.main(["--params", str(parameters_file(tmp_path)), "--word", "9"]) == 1


def test_run_command_with_noise_reads_the_spectra(tmp_path, capsys):
    path = parameters_file(tmp_path)
    # without noise_spectra.npz beside it the noise cannot be drawn
    assert run.main(["--params", str(path), "--word", "0", "--noise", "on"]) == 1
    frequency = np.logspace(3, 10, 71)
    spectra = {name: noise.Density(frequency, 1e-15 * 1e3 / frequency + 1e-18) for name in loopbench.SPECTRA}
    loopbench.write_spectra(tmp_path / "noise_spectra.npz", spectra)
    capsys.readouterr()
    assert run.main(["--params", str(path), "--word", "0", "--noise", "off"]) == 0
    quiet = float(capsys.readouterr().out.split("=")[1])
    assert run.main(["--params", str(path), "--word", "0", "--noise", "on"]) == 0
    assert float(capsys.readouterr().out.split("=")[1]) < quiet - 3
