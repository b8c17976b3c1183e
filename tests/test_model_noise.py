import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import loop, loopbench, noise, spectrum  # noqa: E402

FS = 8e6
CYCLES = 2 ** 14


def bump(centre, width=40e3, height=1e-15, top=40e6):
    frequency = np.linspace(1e3, top, 400001)
    return noise.Density(frequency, height * np.exp(-0.5 * ((frequency - centre) / width) ** 2))


def test_white_density_folds_to_its_whole_variance():
    frequency = np.logspace(3, np.log10(100 * FS), 200)
    density = noise.Density(frequency, np.full(frequency.size, 1e-17))
    grid = np.linspace(0, FS / 2, 20001)
    folded = noise.aliased(density, grid)
    assert np.trapezoid(folded, grid) == pytest.approx(1e-17 * 100 * FS, rel=0.01)
    # every image of a white density adds the same, 200 of them
    assert np.median(folded) == pytest.approx(200 * 1e-17, rel=0.01)


@pytest.mark.parametrize("centre, expected", [
    (1.5e6, 1.5e6),
    (3.9e6, 3.9e6),
    (FS - 1.5e6, 1.5e6),
    (3 * FS + 1.2e6, 1.2e6),
    (2 * FS - 0.3e6, 0.3e6),
])
def test_a_tone_lands_at_its_image(centre, expected):
    grid = np.linspace(0, FS / 2, 8001)
    folded = noise.aliased(bump(centre), grid)
    assert grid[np.argmax(folded)] == pytest.approx(expected, abs=1e3)
    # the bump keeps its power
    assert np.trapezoid(folded, grid) == pytest.approx(1e-15 * 40e3 * np.sqrt(2 * np.pi), rel=0.01)


def test_below_the_sweep_flicker_goes_on_as_one_over_f():
    frequency = np.logspace(3, 9, 61)
    flicker = noise.Density(frequency, 1e-13 * 1e3 / frequency)
    assert flicker.at(100.0) == pytest.approx(1e-12, rel=1e-6)
    assert flicker.at(488.0) == pytest.approx(1e-13 * 1e3 / 488, rel=1e-6)
    floor = noise.Density(frequency, np.full(61, 1e-17))
    assert floor.at(10.0) == pytest.approx(1e-17)
    # a density that rises over its lowest decade is not extended downward as a fall
    rising = noise.Density(frequency, 1e-17 * (frequency / 1e3))
    assert rising.at(300.0) == pytest.approx(1e-17)


@pytest.mark.parametrize("frequency, density", [
    ([1e3, 3e3, 2e3], [1, 1, 1]),
    ([-1e3, 1e3, 2e3], [1, 1, 1]),
    ([0.0, 1e3, 2e3], [1, 1, 1]),
    ([1e3, 2e3, 3e3], [1, 1]),
    ([1e3, 2e3, 3e3], [1, np.nan, 1]),
    ([1e3, np.inf, 3e3], [1, 1, 1]),
    ([1e3, 2e3, 3e3], [1, -1, 1]),
    ([1e3], [1]),
])
def test_bad_densities_fail(frequency, density):
    with pytest.raises(ValueError):
        noise.Density(frequency, density)


def test_aliased_only_up_to_half_the_sample_rate():
    density = noise.Density([1e3, 1e9], [1e-17, 1e-17])
    with pytest.raises(ValueError):
        noise.aliased(density, [0.0, 4.1e6])
    with pytest.raises(ValueError):
        noise.aliased(density, [-1.0])


def test_shaped_sequence_is_seeded_and_carries_the_aliased_variance():
    frequency = np.logspace(3, 10, 71)
    density = noise.Density(frequency, 1e-14 * 1e3 / frequency + 1e-22)
    one = noise.shaped(density, CYCLES, np.random.default_rng(3))
    again = noise.shaped(density, CYCLES, np.random.default_rng(3))
    assert np.array_equal(one, again)

    # the lowest bins carry most of a 1/f record's power, so one record scatters by about 13 %; 16 are averaged
    records = [noise.shaped(density, CYCLES, np.random.default_rng(seed)) for seed in range(16)]
    expected = np.sum(density.sampled(CYCLES)[1:]) * FS / CYCLES
    assert np.mean([np.var(r) for r in records]) == pytest.approx(expected, rel=0.1)

    # 1/f has equal power in each decade: ln(500k/488) of ln(10G/488) stays in band, and an eighth of the part
    # above 4 MHz folds into it, 0.47 in all
    in_band = np.mean([spectrum.in_band_power(r, CYCLES) for r in records])
    assert in_band == pytest.approx(0.47 * expected, rel=0.1)
    assert noise.in_band_variance(density, CYCLES) == pytest.approx(0.47 * expected, rel=0.05)


def test_in_band_variance_of_a_white_term_is_an_eighth():
    assert noise.in_band_variance(8e-9, CYCLES) == pytest.approx(1e-9 * 1024 / 1024, rel=1e-3)
    # (1 - z^-1) weighted by b = 2 at its own band edge
    weight = noise.second_integrator_weight(2.0)
    assert weight(2e6) == pytest.approx(16 * 0.5, rel=1e-9)
    assert noise.in_band_variance(8e-9, CYCLES, weight=weight) < 0.5 * noise.in_band_variance(8e-9, CYCLES)


def injected(first, seed=4):
    """In-band power (V^2) that the first integrator's noise terms leave in the cancelled output."""
    params = loop.LoopParameters()
    x = loop.sine(CYCLES + 2)
    _, clean = loopbench.run(params, x, None, 0)
    _, noisy = loopbench.run(params, x, (first, [0.0]), seed)
    return spectrum.in_band_power(noisy - clean, CYCLES)


def test_low_frequency_noise_at_ota1_reaches_the_output_whole():
    # 1e-16 V^2/Hz from 1 kHz to 200 kHz, zero above: 20 nV^2 (141 uV rms), all of it in band
    frequency = np.array([1e3, 200e3, 201e3, 1e9])
    density = noise.Density(frequency, [1e-16, 1e-16, 0.0, 0.0])
    sequence = noise.sequence(density, CYCLES + 2, np.random.default_rng(4))
    assert np.var(sequence) == pytest.approx(2e-11, rel=0.1)
    assert injected([density]) == pytest.approx(np.var(sequence), rel=0.1)


def test_white_noise_of_the_same_variance_leaves_an_eighth():
    # 1024 in-band bins of a 2^14 record scatter the in-band power by about 3 %
    assert injected([2e-11]) == pytest.approx(2e-11 / 8, rel=0.1)


def test_noise_terms_and_spectra_file(tmp_path):
    frequency = np.logspace(3, 10, 71)
    spectra = {name: noise.Density(frequency, k * 1e-17 * np.ones(71)) for k, name in enumerate(loopbench.SPECTRA, 1)}
    path = tmp_path / "noise_spectra.npz"
    loopbench.write_spectra(path, spectra)
    again = loopbench.read_spectra(path)
    for name in loopbench.SPECTRA:
        assert np.array_equal(again[name].density, spectra[name].density)
    found = {"ktc1_variance": 1e-8, "ktc2_variance": 2e-8, "b": 2.0}
    first, second = loopbench.noise_terms(found, again)
    assert first[0] == 1e-8 and first[1] is again["ota1"]
    assert second[0] == 2e-8 and second[1:] == [again["ota1_hold"], again["ota2"]]
    budget = loopbench.in_band_terms(found, again)
    assert budget["ktc1"] == pytest.approx(np.sqrt(1e-8 / 8), rel=1e-3)
    with pytest.raises(ValueError):
        loopbench.noise_terms(found, {"ota1": again["ota1"]})


def test_a_spectra_file_without_a_term_fails(tmp_path):
    path = tmp_path / "noise_spectra.npz"
    np.savez(path, ota1_frequency=np.array([1e3, 1e4]), ota1_density=np.array([1e-17, 1e-17]))
    with pytest.raises(ValueError, match="ota1_hold"):
        loopbench.read_spectra(path)
    with pytest.raises(ValueError):
        loopbench.read_spectra(tmp_path / "none.npz")
