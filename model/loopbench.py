from dataclasses import replace
from pathlib import Path

import numpy as np

from model import coderecord, loop, noise, spectrum

CYCLES = 2 ** 14
SAMPLE_RATE = 8e6
SIGNAL = 125e3
AMPLITUDE = 0.25
FULL_SCALE_POWER = 0.125
DRAWS = (1, 2, 3, 4, 5)
OFFSET_SIGMA = 8e-3
DWA_SIGMA = 0.003
DWA_SEED = 31
SPECTRA = ("ota1", "ota1_hold", "ota2")
LEVELS_DBFS = np.arange(-12.0, 4.0, 1.0)
OVERLOAD_DROP_DB = 3.0


def drawn(base, seed, unit_sigma, offset_sigma=OFFSET_SIGMA):
    """Loop parameters with one fixed draw of DAC unit mismatch and comparator offsets."""
    rng = np.random.default_rng(seed)
    units = 1 + unit_sigma * rng.standard_normal(loop.ELEMENTS)
    thresholds = np.asarray(base.thresholds) + offset_sigma * rng.standard_normal(loop.ELEMENTS)
    return replace(base, units=units, thresholds=thresholds)


def noisy(params, terms, cycles, seed):
    """Noise sequences in the units that simulate adds them: V1 and V2 a cycle.

    terms holds each integrator's terms referred to its own input, a white variance or a noise.Density each.
    """
    if terms is None:
        return None, None
    first, second = noise.sequences(terms[0], terms[1], cycles, seed)
    return params.a * first, params.b * second


def noise_terms(found, spectra):
    """kT/C as white noise, and each amplifier's term as its sampled .noise spectrum."""
    missing = [name for name in SPECTRA if name not in spectra]
    if missing:
        raise ValueError(f"no noise spectrum for {', '.join(missing)}")
    return ([found["ktc1_variance"], spectra["ota1"]],
            [found["ktc2_variance"], spectra["ota1_hold"], spectra["ota2"]])


def in_band_terms(found, spectra, cycles=CYCLES):
    """In-band rms (V) at the cancelled output of kT/C of INT1, OTA1 while it integrates, and INT2's terms."""
    first, second = noise_terms(found, spectra)
    weight = noise.second_integrator_weight(found["b"])
    return {"ktc1": np.sqrt(noise.in_band_variance(first[0], cycles)),
            "ota1": np.sqrt(noise.in_band_variance(first[1], cycles)),
            "int2": np.sqrt(sum(noise.in_band_variance(term, cycles, weight=weight) for term in second))}


def write_spectra(path, spectra):
    arrays = {}
    for name, density in spectra.items():
        arrays[f"{name}_frequency"] = density.frequency
        arrays[f"{name}_density"] = density.density
    np.savez(path, **arrays)


def read_spectra(path):
    try:
        with np.load(Path(path)) as stored:
            arrays = dict(stored)
    except (OSError, ValueError) as error:
        raise ValueError(f"cannot read noise spectra from {path}: {error}") from error
    spectra = {}
    for name in SPECTRA:
        if f"{name}_frequency" not in arrays or f"{name}_density" not in arrays:
            raise ValueError(f"{path} holds no spectrum for {name}")
        spectra[name] = noise.Density(arrays[f"{name}_frequency"], arrays[f"{name}_density"])
    return spectra


def run(params, x, terms, seed):
    noise1, noise2 = noisy(params, terms, len(x), seed)
    result = loop.simulate(params, x, noise1, noise2)
    output = loop.cancelled(result["code"], result["residue_code"], params.back_end_bits, params.back_end_span)
    return result, output


def sndr_of(output):
    # the record is cut to whole signal periods after the two cycles that prime the cancellation filter
    length = len(output) - len(output) % int(SAMPLE_RATE / SIGNAL)
    return spectrum.sndr(output[-length:], length, SAMPLE_RATE, SIGNAL, spectrum.BAND)


def trimmed(base, a_word0, x, terms, seed):
    """The code-record procedure: simulate at word 0, fit the record, and simulate again at the word for a b."""
    at_zero = replace(base, a=a_word0)
    result, _ = run(at_zero, x, terms, seed)
    fit = coderecord.fit_code_record(x, result["code"], result["residue_code"], base.back_end_bits,
                                     base.back_end_span)
    word_ab, word_a = coderecord.pick_words(fit, 0)
    final = replace(base, a=loop.trimmed_gain(a_word0, 0, word_ab))
    _, output = run(final, x, terms, seed + 1000)
    return sndr_of(output), word_ab, word_a, fit


def draws(base, a_word0, terms, unit_sigma, cycles=CYCLES, seeds=DRAWS):
    """SNDR of every fixed draw after trim; the row takes the worst."""
    x = loop.sine(cycles + 2, AMPLITUDE, SIGNAL, SAMPLE_RATE)
    results = []
    for seed in seeds:
        params = drawn(base, seed, unit_sigma)
        results.append((seed,) + trimmed(params, a_word0, x, terms, seed))
    return results


def level_sweep(params, terms, seed, levels=LEVELS_DBFS, cycles=CYCLES):
    """SNDR of one fixed draw against input level (dBFS, 0 dBFS being 0.5 V amplitude)."""
    results = []
    for level in levels:
        x = loop.sine(cycles + 2, 0.5 * 10 ** (level / 20), SIGNAL, SAMPLE_RATE)
        try:
            _, output = run(params, x, terms, seed)
            results.append(sndr_of(output))
        except spectrum.RecordError:
            results.append(-np.inf)
    return np.array(results)


def overload_level(levels, sndrs, drop=OVERLOAD_DROP_DB):
    """The level above the peak where sndr first falls `drop` dB below it, interpolated between sweep points."""
    levels, sndrs = np.asarray(levels, dtype=float), np.asarray(sndrs, dtype=float)
    if levels.shape != sndrs.shape or levels.size < 2 or np.any(np.diff(levels) <= 0):
        raise ValueError("the level sweep needs rising levels with one sndr each")
    if np.any(np.isnan(sndrs)):
        raise ValueError("the level sweep holds an sndr that is not a number")
    peak = int(np.argmax(sndrs))
    floor = sndrs[peak] - drop
    for k in range(peak + 1, levels.size):
        if sndrs[k] < floor:
            if not np.isfinite(sndrs[k]):
                return float(levels[k - 1])
            share = (sndrs[k - 1] - floor) / (sndrs[k - 1] - sndrs[k])
            return float(levels[k - 1] + share * (levels[k] - levels[k - 1]))
    raise ValueError(f"sndr did not fall {drop:g} dB below its peak up to {levels[-1]:+g} dBFS")


def dwa_noise(base, a, cycles=CYCLES, sigma=DWA_SIGMA, seed=DWA_SEED):
    """In-band power of DAC mismatch alone at a unit sigma, rotation on, noise-free, in dBFS."""
    x = loop.sine(cycles + 2, AMPLITUDE, SIGNAL, SAMPLE_RATE)
    rng = np.random.default_rng(seed)
    ideal = replace(base, a=a, rotation=True, units=np.ones(loop.ELEMENTS))
    mismatched = replace(ideal, units=1 + sigma * rng.standard_normal(loop.ELEMENTS))
    _, clean = run(ideal, x, None, 0)
    _, dirty = run(mismatched, x, None, 0)
    difference = dirty - clean
    length = len(difference) - len(difference) % int(SAMPLE_RATE / SIGNAL)
    power = spectrum.in_band_power(difference[-length:], length, SAMPLE_RATE, spectrum.BAND)
    if power <= 0:
        raise ValueError("DAC mismatch left no in-band power")
    return float(10 * np.log10(power / FULL_SCALE_POWER))


def base_parameters(found):
    """Loop parameters at word 0 from what the model bench measured."""
    return loop.LoopParameters(
        a=found["a_fit"], b=found["b"], leak1=found["leak1"], leak2=found["leak2"],
        residue_gain=found["residue_gain"], residue_limit=found["residue_limit"],
        v1_limit=found["v1_limit"], v2_limit=found["v2_limit"],
        thresholds=np.asarray(found["thresholds"], dtype=float), rotation=True,
        distortion1=(found["c2"], found["c3"]), level_distortion1=found.get("c2_level", 0.0))
