import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import loopbench, parameters, settling  # noqa: E402


def stepped_loop(time, crossover_hz, phase_margin_deg, points=200000):
    """The step error of L(s) = w1 / (s (1 + s/p2)) in unity feedback, by integrating its state equations."""
    crossover = 2 * np.pi * crossover_hz
    pole = crossover * np.tan(np.radians(phase_margin_deg))
    unity = crossover * np.sqrt(1 + (crossover / pole) ** 2)
    dt = time / points
    output, rate = 0.0, 0.0
    for _ in range(points):
        # y'' = p2 (w1 (1 - y) - y')
        rate += dt * pole * (unity * (1 - output) - rate)
        output += dt * rate
    return 1 - output


@pytest.mark.parametrize("margin", [45.0, 65.0, 76.0, 80.0, 85.0])
def test_two_pole_error_against_the_loop_equations(margin):
    for time in (10e-9, 25e-9):
        assert settling.linear_error(time, 30e6, margin) == pytest.approx(stepped_loop(time, 30e6, margin),
                                                                          rel=2e-3, abs=1e-7)


def test_a_margin_of_ninety_degrees_is_one_pole():
    assert settling.linear_error(51e-9, 25e6, 90.0) == pytest.approx(np.exp(-2 * np.pi * 25e6 * 51e-9))
    assert settling.linear_error(51e-9, 25e6, 95.0) == settling.linear_error(51e-9, 25e6, 90.0)
    # a lower crossover leaves more error
    assert settling.linear_error(51e-9, 18e6, 80.0) > settling.linear_error(51e-9, 25e6, 80.0)


def test_slewing_first():
    crossover = 2 * np.pi * 25e6
    linear_step = 100e6 / crossover
    assert settling.step_error(0.5 * linear_step, 51e-9, 25e6, 85.0, 100e6) == \
        settling.linear_error(51e-9, 25e6, 85.0)

    # a step three times what the rate allows slews for 2 / wc and settles linearly from a third of itself
    slewed = settling.step_error(3 * linear_step, 51e-9, 25e6, 85.0, 100e6)
    assert slewed == pytest.approx(settling.linear_error(51e-9 - 2 / crossover, 25e6, 85.0) / 3, rel=1e-12)
    assert slewed > settling.linear_error(51e-9, 25e6, 85.0)

    # still slewing at the end
    assert settling.step_error(10.0, 51e-9, 25e6, 85.0, 100e6) == pytest.approx(1 - 5.1 / 10.0)


@pytest.mark.parametrize("call", [
    lambda: settling.linear_error(51e-9, 0.0, 80.0),
    lambda: settling.linear_error(-1e-9, 25e6, 80.0),
    lambda: settling.linear_error(51e-9, 25e6, 0.0),
    lambda: settling.step_error(0.1, 51e-9, 25e6, 80.0, 0.0),
])
def test_bad_settling_input_fails(call):
    with pytest.raises(ValueError):
        call()


def integrator_array():
    caps = []
    for side, big in (("p", "P"), ("n", "N")):
        caps += [(f"top{side}", f"b{side}{k}", 75e-15) for k in range(1, 31)]
        caps += [(f"VG{big}", f"OUT{big}", 60 * 75e-15)]
    return caps


def test_unsettled_charge_leaves_with_the_top_plates():
    rng = np.random.default_rng(8)
    x = rng.uniform(-0.3, 0.3, 90)
    count = rng.integers(10, 21, 90)
    settled = parameters.Integrator(integrator_array(), 1e6)
    lagging = parameters.Integrator(integrator_array(), 1e6, settling=lambda step: 1e-3)
    p_settled, g_settled = parameters.predicted_fit(settled, x, count, 20, 64)
    p_lagging, g_lagging = parameters.predicted_fit(lagging, x, count, 20, 64)

    # the charge left on the top plates is the error times Cs / (Cs + Ci), a third here; the pole does not move
    assert g_lagging / g_settled - 1 == pytest.approx(-1e-3 / 3, rel=0.02)
    assert p_lagging == pytest.approx(p_settled, abs=1e-5)


@pytest.mark.parametrize("levels, sndrs, expected", [
    ([-6, -5, -4, -3, -2, -1, 0], [70, 71, 72, 73, 72, 69, 40], -2 + 2 / 3),
    ([-6, -5, -4, -3, -2, -1, 0], [70, 71, 72, 73, 69, 60, 40], -2.25),
    ([-3, -2, -1, 0], [70, 71, -np.inf, -np.inf], -2.0),
])
def test_overload_level(levels, sndrs, expected):
    assert loopbench.overload_level(levels, sndrs) == pytest.approx(expected)


def test_overload_level_is_taken_above_the_peak():
    # a dip below the peak's level must not count; the fall after the later peak does
    levels = [-8, -7, -6, -5, -4, -3]
    assert loopbench.overload_level(levels, [60, 50, 70, 74, 73, 65]) == pytest.approx(-4 + 2 / 8)
    assert loopbench.overload_level(levels, [65, 73, 74, 70, 50, 60]) == pytest.approx(-6 + 3 / 4)


@pytest.mark.parametrize("levels, sndrs", [
    ([-3, -2, -1], [70, 71, 72]),
    ([-3, -2, -1], [70, np.nan, 60]),
    ([-3, -1, -2], [70, 71, 60]),
    ([-3, -2], [70, 71, 60]),
])
def test_overload_level_fails_on_a_bad_sweep(levels, sndrs):
    with pytest.raises(ValueError):
        loopbench.overload_level(levels, sndrs)


def test_level_sweep_finds_the_overload():
    from model import loop
    levels = np.arange(-6.0, 4.0, 1.0)
    sndrs = loopbench.level_sweep(loop.LoopParameters(v1_limit=0.3, v2_limit=0.6), ([1e-9], [0.0]), 3, levels, 4096)
    level = loopbench.overload_level(levels, sndrs)
    assert -6 < level < 3
