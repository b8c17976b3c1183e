import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import spectrum  # noqa: E402

LENGTH = 4096
n = np.arange(LENGTH)


def tone(amplitude, frequency, phase=0.3):
    return amplitude * np.sin(2 * np.pi * frequency / spectrum.SAMPLE_RATE * n + phase)


def test_sndr_of_a_known_sine_and_error():
    # -6 dBFS at 125 kHz against in-band errors of 70 dB below it, out-of-band content and DC ignored
    error = 0.25 * 10 ** (-70 / 20)
    record = tone(0.25, 125e3) + tone(error * 0.6, 375e3) + tone(error * 0.8, 62.5e3, 1.0) + 0.02
    record += tone(0.1, 1e6) + tone(0.1, 3e6)
    assert spectrum.sndr(record, LENGTH) == pytest.approx(70.0, abs=0.01)


def test_sndr_follows_the_signal_amplitude():
    error = tone(1e-4, 250e3)
    assert spectrum.sndr(tone(0.5, 125e3) + error, LENGTH) - spectrum.sndr(tone(0.25, 125e3) + error, LENGTH) \
        == pytest.approx(20 * np.log10(2), abs=1e-6)


def test_sndr_of_a_clean_sine_is_infinite():
    assert spectrum.sndr(tone(0.25, 125e3), LENGTH) > 200


def test_in_band_power_of_a_known_tone():
    assert spectrum.in_band_power(tone(0.01, 250e3), LENGTH) == pytest.approx(0.01**2 / 2, rel=1e-9)
    assert spectrum.in_band_power(tone(0.01, 750e3) + 0.3, LENGTH) < 1e-20


def test_in_band_power_of_white_noise():
    # an eighth of a white record's power lies below 500 kHz at 8 MHz
    noise = np.random.default_rng(2).normal(0, 1e-3, 2**16)
    assert spectrum.in_band_power(noise, 2**16) == pytest.approx(1e-6 / 8, rel=0.05)


@pytest.mark.parametrize("routine", [spectrum.sndr, spectrum.in_band_power])
def test_a_truncated_record_fails(routine):
    with pytest.raises(spectrum.RecordError):
        routine(tone(0.25, 125e3)[:-1], LENGTH)


@pytest.mark.parametrize("routine", [spectrum.sndr, spectrum.in_band_power])
@pytest.mark.parametrize("bad", [np.nan, np.inf])
def test_a_garbled_record_fails(routine, bad):
    record = tone(0.25, 125e3)
    record[100] = bad
    with pytest.raises(spectrum.RecordError):
        routine(record, LENGTH)


def test_a_record_of_text_fails():
    with pytest.raises(spectrum.RecordError):
        spectrum.sndr(["0.1"] * (LENGTH - 1) + ["x"], LENGTH)


def test_a_signal_of_broken_periods_fails():
    record = 0.25 * np.sin(2 * np.pi * 125e3 / spectrum.SAMPLE_RATE * np.arange(LENGTH - 3))
    with pytest.raises(spectrum.RecordError, match="whole periods"):
        spectrum.sndr(record, LENGTH - 3)


def test_a_missing_signal_fails():
    with pytest.raises(spectrum.RecordError):
        spectrum.sndr(np.zeros(LENGTH), LENGTH)
