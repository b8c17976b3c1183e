import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import trimfit  # noqa: E402


def synthetic_record(p, g, o, cycles=64, seed=3):
    rng = np.random.default_rng(seed)
    x = 0.3 * np.sin(2 * np.pi * np.arange(cycles) / 17.0)
    d = (2 * rng.integers(0, 31, cycles) - 30) / 60.0
    v1 = np.zeros(cycles + 1)
    v1[0] = 0.05
    for n in range(cycles):
        v1[n + 1] = p * v1[n] + g * (x[n] - d[n]) + o
    return v1, x, d


def test_fit_recovers_coefficients():
    v1, x, d = synthetic_record(0.9968, 0.50731, 1.3e-3)
    p, g, o, residual = trimfit.fit_integrator(v1, x, d, cycles=64)
    assert abs(p / 0.9968 - 1) < 5e-4
    assert abs(g / 0.50731 - 1) < 5e-4
    assert abs(o - 1.3e-3) < 5e-4 * 1.3e-3
    assert residual < 1e-9


def test_fit_with_measurement_noise():
    v1, x, d = synthetic_record(0.998, 0.4962, -4e-4)
    v1 = v1 + np.random.default_rng(7).normal(0, 2e-6, len(v1))
    p, g, o, _ = trimfit.fit_integrator(v1, x, d)
    assert abs(g / 0.4962 - 1) < 5e-4
    assert abs(p / 0.998 - 1) < 5e-4


def test_gain_error_sign():
    assert trimfit.gain_error(0.51) == pytest.approx(0.02)
    assert trimfit.gain_error(0.49) == pytest.approx(-0.02)


def test_word_for_positive_error():
    # 1.2 % high needs a larger capacitor, about 2.4 steps
    w = trimfit.pick_word(0.012)
    assert w == 2
    assert abs(trimfit.predicted_error(0.012, w)) < 0.0025


def test_word_for_negative_error():
    w = trimfit.pick_word(-0.017)
    assert w == -3
    assert abs(trimfit.predicted_error(-0.017, w)) < 0.0026


def test_word_clamps():
    assert trimfit.pick_word(0.06) == 7
    assert trimfit.pick_word(-0.09) == -8


def test_predicted_error_moves_toward_nominal():
    assert trimfit.predicted_error(0.01, 2) == pytest.approx(1.01 / 1.01 - 1)
    assert trimfit.predicted_error(0.0, 4) == pytest.approx(1 / 1.02 - 1)


def test_neighbour_direction():
    assert trimfit.neighbour(2, 0.0023) == 3
    assert trimfit.neighbour(2, -0.0023) == 1
    assert trimfit.neighbour(7, 0.003) == 7
    assert trimfit.neighbour(-8, -0.003) == -8


def test_trim_bits():
    assert trimfit.trim_bits(0) == (0, 0, 0, 0)
    assert trimfit.trim_bits(-8) == (1, 0, 0, 0)
    assert trimfit.trim_bits(7) == (0, 1, 1, 1)
    assert trimfit.trim_bits(-1) == (1, 1, 1, 1)
    with pytest.raises(ValueError):
        trimfit.trim_bits(8)


def test_truncated_record_raises():
    v1, x, d = synthetic_record(0.998, 0.5, 0.0)
    with pytest.raises(ValueError):
        trimfit.fit_integrator(v1[:-1], x, d)
    with pytest.raises(ValueError):
        trimfit.fit_integrator(v1[:-3], x[:-2], d[:-2], cycles=64)


def test_garbled_record_raises():
    v1, x, d = synthetic_record(0.998, 0.5, 0.0)
    v1[10] = np.nan
    with pytest.raises(ValueError):
        trimfit.fit_integrator(v1, x, d)
    with pytest.raises(ValueError):
        trimfit.fit_integrator(v1, x, np.zeros_like(d) + x)
    with pytest.raises(ValueError):
        trimfit.fit_integrator(["a"] * 65, x, d)
