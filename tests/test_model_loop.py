import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import loop, spectrum  # noqa: E402

CYCLES = 4096
LSB = 1 / 4096


def test_ideal_loop_has_a_two_cycle_signal_transfer():
    x = loop.sine(CYCLES)
    result = loop.simulate(loop.LoopParameters(), x)
    output = loop.cancelled(result["code"], result["residue_code"])

    # the back end's half step, divided by 8 and widened up to 4 times by (1 - z^-1)^2
    assert np.max(np.abs(output - x[:-2])) <= 4 * LSB / 16
    assert np.max(np.abs(output - x[1:-1])) > 10 * LSB
    assert np.max(np.abs(output[1:] - x[:-3])) > 10 * LSB


def test_ideal_loop_reaches_the_expected_codes():
    result = loop.simulate(loop.LoopParameters(), loop.sine(CYCLES))
    assert result["code"].min() > 3 and result["code"].max() < 27
    assert np.max(np.abs(result["residue"])) <= 8 / 60 + 1e-12
    assert result["level"] == pytest.approx((2 * result["code"] - 30) / 60)


def test_difference_equations_as_written():
    rng = np.random.default_rng(5)
    parameters = loop.LoopParameters(a=0.51, b=1.97, leak1=0.004, leak2=0.007, offset1=1e-3, offset2=-2e-3,
                                     residue_gain=7.9, units=1 + 0.01 * rng.standard_normal(30),
                                     distortion1=(0.01, -0.02))
    x = loop.sine(256)
    noise1, noise2 = 1e-4 * rng.standard_normal((2, 256))
    result = loop.simulate(parameters, x, noise1, noise2)
    v1, v2, dac = result["v1"], result["v2"], result["dac"]

    sampled = parameters.units.mean() * (x + 0.01 * x**2 - 0.02 * x**3)
    assert v1[1:] == pytest.approx(0.996 * v1[:-1] + 0.51 * (sampled - dac)[:-1] + 1e-3 + noise1[:-1], abs=1e-12)
    assert v2[1:] == pytest.approx(0.993 * v2[:-1] + 1.97 * (v1 - dac)[:-1] - 2e-3 + noise2[:-1], abs=1e-12)
    assert result["code"] == pytest.approx((v2[:, None] > loop.THRESHOLDS).sum(axis=1))
    assert dac == pytest.approx((0.5 / 30) * ((2 * result["selection"] - 1) @ parameters.units))
    assert result["residue"] == pytest.approx(7.9 * (v2 - result["level"]))
    assert result["residue_code"] == pytest.approx(np.round(result["residue"] / LSB))



def test_level_square_enters_the_first_integrator():
    x = loop.sine(256)
    plain = loop.simulate(loop.LoopParameters(), x)
    even = loop.simulate(loop.LoopParameters(level_distortion1=2e-3), x)
    assert loop.LoopParameters().level_distortion1 == 0.0

    # the first cycle's code is the same in both, so the second V1 differs by exactly the added term
    level = (2 * even["code"][0] - 30) / 60
    assert even["v1"][1] - plain["v1"][1] == pytest.approx(0.5 * 2e-3 * level ** 2, abs=1e-15)
    assert not np.allclose(even["v1"], plain["v1"])

def test_a_bubble_is_counted():
    thresholds = loop.THRESHOLDS.copy()
    thresholds[[19, 20]] = thresholds[[20, 19]]
    parameters = loop.LoopParameters(thresholds=thresholds)
    result = loop.simulate(parameters, loop.sine(CYCLES))
    assert result["code"] == pytest.approx((result["v2"][:, None] > thresholds).sum(axis=1))


def test_rotation_selects_each_element_equally_often():
    result = loop.simulate(loop.LoopParameters(), loop.sine(CYCLES))
    selection = result["selection"]
    assert selection.sum(axis=1) == pytest.approx(result["code"])
    use = selection.sum(axis=0)
    assert use.max() - use.min() <= 1

    # the pointer moves by the code, starting at element 0
    first, second = result["code"][0], result["code"][1]
    assert np.flatnonzero(selection[1]) == pytest.approx(sorted((first + np.arange(second)) % 30))


def test_without_rotation_the_first_elements_are_used():
    result = loop.simulate(loop.LoopParameters(rotation=False), loop.sine(CYCLES))
    expected = np.arange(30)[None, :] < result["code"][:, None]
    assert np.array_equal(result["selection"], expected)
    use = result["selection"].sum(axis=0)
    assert use[0] == CYCLES and use[-1] == 0


def cancelled_sndr(units, rotation):
    # two cycles more than the output's whole periods, to prime the cancellation
    result = loop.simulate(loop.LoopParameters(units=units, rotation=rotation), loop.sine(CYCLES + 2))
    return spectrum.sndr(loop.cancelled(result["code"], result["residue_code"]), CYCLES)


def test_rotation_lowers_the_in_band_dac_error():
    # five draws of 0.3% unit mismatch; the SNDR leaves out the gain error that the units' mean brings
    draws = 1 + 0.003 * np.random.default_rng(11).standard_normal((5, 30))
    for units in draws:
        rotated = cancelled_sndr(units, True)
        assert rotated > cancelled_sndr(units, False) + 10
        assert 80 < rotated < cancelled_sndr(np.ones(30), True) - 10


@pytest.mark.parametrize("limit", [0.1, 0.05])
def test_residue_clips_at_its_limit(limit):
    result = loop.simulate(loop.LoopParameters(residue_limit=limit), loop.sine(CYCLES))
    free = loop.simulate(loop.LoopParameters(), loop.sine(CYCLES))
    assert np.max(np.abs(result["residue"])) == pytest.approx(limit)
    assert np.min(result["residue"]) == pytest.approx(-limit)
    assert np.max(np.abs(free["residue"])) > limit
    assert result["residue_code"].max() == round(limit / LSB)


def test_back_end_code_clips_to_its_range():
    assert loop.back_end_code([0.6, -0.6, 0.4 * LSB, 0.6 * LSB]).tolist() == [2047, -2048, 0, 1]
    assert loop.back_end_code([0.3], bits=8, span=0.5).tolist() == [127]


@pytest.mark.parametrize("word_from, word_to, expected", [
    (0, 2, 0.5 / 1.01),
    (0, -4, 0.5 / 0.98),
    (-2, 0, 0.5 * 0.99),
    (3, 3, 0.5),
])
def test_trimmed_gain(word_from, word_to, expected):
    assert loop.trimmed_gain(0.5, word_from, word_to) == pytest.approx(expected, rel=1e-12)


def test_sine_holds_whole_periods():
    x = loop.sine(128)
    assert x[:64] == pytest.approx(x[64:], abs=1e-15)
    assert np.max(x) == pytest.approx(0.25)
    assert loop.sine(4, phase=np.pi / 2)[0] == pytest.approx(0.25)


def test_mismatched_noise_record_fails():
    with pytest.raises(ValueError):
        loop.simulate(loop.LoopParameters(), loop.sine(64), noise1=np.zeros(63))
