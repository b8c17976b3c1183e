import numpy as np

BOLTZMANN = 1.380649e-23


def ktc_variance(capacitance, temp_c):
    """4kT/C, differential, of sampling in both phases on a capacitance a side."""
    if capacitance <= 0:
        raise ValueError("sampling capacitance must be positive")
    return 4 * BOLTZMANN * (temp_c + 273.15) / capacitance


def cycle_variances(temp_c, sampling1, sampling2, amplifier1, amplifier1_hold, amplifier2):
    """Per-cycle noise variances of both integrators, each referred to its own input (V^2).

    An estimate: ngspice has no periodic noise analysis and its devices are silent in transient, so the kT/C terms
    are computed and the amplifiers' terms are .noise integrals of the charge each one leaves behind.
    """
    terms = (sampling1, sampling2, amplifier1, amplifier1_hold, amplifier2)
    if any(not np.isfinite(t) or t < 0 for t in terms):
        raise ValueError("noise terms must be finite and not negative")
    first = ktc_variance(sampling1, temp_c) + amplifier1
    second = ktc_variance(sampling2, temp_c) + amplifier1_hold + amplifier2
    return first, second


def sequences(first, second, cycles, seed):
    """Seeded white sequences of the two per-cycle variances."""
    rng = np.random.default_rng(seed)
    return np.sqrt(first) * rng.standard_normal(cycles), np.sqrt(second) * rng.standard_normal(cycles)


def in_band_rms(variance, oversampling=8):
    """In-band rms of a white per-cycle sequence."""
    return float(np.sqrt(variance / oversampling))
