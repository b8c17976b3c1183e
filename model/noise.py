from dataclasses import dataclass, field

import numpy as np

BOLTZMANN = 1.380649e-23
SAMPLE_RATE = 8e6
BAND = 500e3


def ktc_variance(capacitance, temp_c):
    """4kT/C, differential, of sampling in both phases on a capacitance a side."""
    if capacitance <= 0:
        raise ValueError("sampling capacitance must be positive")
    return 4 * BOLTZMANN * (temp_c + 273.15) / capacitance


@dataclass
class Density:
    """One-sided density (V^2/Hz) of a node's noise from a .noise sweep, before it is sampled."""
    frequency: np.ndarray
    density: np.ndarray
    cache: dict = field(default_factory=dict, init=False, repr=False, compare=False)

    def __post_init__(self):
        self.frequency = np.asarray(self.frequency, dtype=float)
        self.density = np.asarray(self.density, dtype=float)
        if self.frequency.ndim != 1 or self.frequency.shape != self.density.shape:
            raise ValueError("a noise density needs one value for each frequency")
        if self.frequency.size < 2:
            raise ValueError("a noise density needs at least two frequencies")
        if not (np.all(np.isfinite(self.frequency)) and np.all(np.isfinite(self.density))):
            raise ValueError("a noise density holds a value that is not finite")
        if self.frequency[0] <= 0 or np.any(np.diff(self.frequency) <= 0):
            raise ValueError("noise frequencies must be positive and rising")
        if np.any(self.density < 0):
            raise ValueError("a noise density cannot be negative")

    def slope(self):
        # Below the sweep the density continues as a power law with the slope of the lowest decade, so flicker
        # goes on as 1/f. The slope is kept at or below zero, so a white floor stays white.
        top = min(10 * self.frequency[0], self.frequency[-1])
        upper = float(np.interp(np.log(top), np.log(self.frequency), self.density))
        if self.density[0] <= 0 or upper <= 0:
            return 0.0
        return min(0.0, float(np.log(upper / self.density[0]) / np.log(top / self.frequency[0])))

    def at(self, frequency):
        """Density at any frequency, log-log between sweep points, the power law below and zero above."""
        frequency = np.abs(np.asarray(frequency, dtype=float))
        result = np.zeros(frequency.shape)
        inside = (frequency >= self.frequency[0]) & (frequency <= self.frequency[-1])
        positive = self.density > 0
        if np.all(positive):
            result[inside] = np.exp(np.interp(np.log(frequency[inside]), np.log(self.frequency),
                                              np.log(self.density)))
        else:
            result[inside] = np.interp(frequency[inside], self.frequency, self.density)
        # DC takes the density at a thousandth of the sweep's start, which keeps 1/f finite there
        below = frequency < self.frequency[0]
        floor = np.maximum(frequency[below], 1e-3 * self.frequency[0])
        result[below] = self.density[0] * (floor / self.frequency[0]) ** self.slope()
        return result

    def variance(self):
        return float(np.trapezoid(self.density, self.frequency))

    def sampled(self, cycles, sample_rate=SAMPLE_RATE):
        """The aliased density at the bins of a record of cycles, kept for the next draw."""
        key = (cycles, sample_rate)
        if key not in self.cache:
            self.cache[key] = aliased(self, bins(cycles, sample_rate), sample_rate)
        return self.cache[key]


def aliased(density, frequency, sample_rate=SAMPLE_RATE):
    """One-sided density on 0..fs/2 of the sampled noise: the sum over k of the density at |f - k fs|."""
    frequency = np.asarray(frequency, dtype=float)
    if np.any(frequency < 0) or np.any(frequency > sample_rate / 2 * (1 + 1e-12)):
        raise ValueError("aliased densities are taken between 0 and half the sample rate")
    images = int(np.ceil(density.frequency[-1] / sample_rate)) + 1
    total = density.at(frequency)
    for k in range(1, images + 1):
        total += density.at(k * sample_rate - frequency) + density.at(k * sample_rate + frequency)
    return total


def bins(cycles, sample_rate=SAMPLE_RATE):
    return np.arange(cycles // 2 + 1) * sample_rate / cycles


def shaped(density, cycles, rng, sample_rate=SAMPLE_RATE):
    """A sequence of one sample a cycle whose spectrum is the aliased density, DC left out."""
    if cycles < 4:
        raise ValueError("a shaped sequence needs at least four cycles")
    power = density.sampled(cycles, sample_rate)
    spectrum = np.sqrt(power * cycles * sample_rate / 4) * (rng.standard_normal(power.size)
                                                            + 1j * rng.standard_normal(power.size))
    spectrum[0] = 0.0
    if cycles % 2 == 0:
        spectrum[-1] = np.sqrt(power[-1] * cycles * sample_rate / 2) * rng.standard_normal()
    return np.fft.irfft(spectrum, cycles)


def white(variance, cycles, rng):
    if not np.isfinite(variance) or variance < 0:
        raise ValueError("a noise variance must be finite and not negative")
    return np.sqrt(variance) * rng.standard_normal(cycles)


def sequence(terms, cycles, rng, sample_rate=SAMPLE_RATE):
    """The sum of one integrator's terms: a float is a white variance, a Density is shaped."""
    if not isinstance(terms, (list, tuple)):
        terms = [terms]
    total = np.zeros(cycles)
    for term in terms:
        if isinstance(term, Density):
            total += shaped(term, cycles, rng, sample_rate)
        else:
            total += white(float(term), cycles, rng)
    return total


def sequences(first, second, cycles, seed):
    """Seeded sequences of both integrators' terms, each referred to its own input."""
    rng = np.random.default_rng(seed)
    return sequence(first, cycles, rng), sequence(second, cycles, rng)


def in_band_variance(term, cycles, sample_rate=SAMPLE_RATE, band=BAND, weight=None):
    """In-band variance of one term after sampling, over the bins of a record from the first to the band edge.

    weight is |H(f)|^2 of the term's path to the output, if it has one other than unity.
    """
    frequency = bins(cycles, sample_rate)
    last = int(np.floor(band * cycles / sample_rate))
    if last < 1:
        raise ValueError(f"a {cycles}-cycle record has no bin below {band:g} Hz")
    if isinstance(term, Density):
        power = term.sampled(cycles, sample_rate)
    else:
        power = np.full(frequency.size, 2 * float(term) / sample_rate)
    if weight is not None:
        power = power * weight(frequency)
    return float(np.sum(power[1:last + 1]) * sample_rate / cycles)


def second_integrator_weight(b=2.0, sample_rate=SAMPLE_RATE):
    """|b (1 - z^-1)|^2, the path from the second integrator's input to the cancelled output."""
    return lambda f: (2 * b * np.sin(np.pi * np.asarray(f) / sample_rate)) ** 2
