from dataclasses import replace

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


def drawn(base, seed, unit_sigma, offset_sigma=OFFSET_SIGMA):
    """Loop parameters with one fixed draw of DAC unit mismatch and comparator offsets."""
    rng = np.random.default_rng(seed)
    units = 1 + unit_sigma * rng.standard_normal(loop.ELEMENTS)
    thresholds = np.asarray(base.thresholds) + offset_sigma * rng.standard_normal(loop.ELEMENTS)
    return replace(base, units=units, thresholds=thresholds)


def noisy(params, variances, cycles, seed):
    """Noise sequences in the units that simulate adds them: V1 and V2 a cycle."""
    if variances is None:
        return None, None
    first, second = noise.sequences(variances[0], variances[1], cycles, seed)
    return params.a * first, params.b * second


def run(params, x, variances, seed):
    noise1, noise2 = noisy(params, variances, len(x), seed)
    result = loop.simulate(params, x, noise1, noise2)
    output = loop.cancelled(result["code"], result["residue_code"], params.back_end_bits, params.back_end_span)
    return result, output


def sndr_of(output):
    # the record is cut to whole signal periods after the two cycles that prime the cancellation filter
    length = len(output) - len(output) % int(SAMPLE_RATE / SIGNAL)
    return spectrum.sndr(output[-length:], length, SAMPLE_RATE, SIGNAL, spectrum.BAND)


def trimmed(base, a_word0, x, variances, seed):
    """The code-record procedure: simulate at word 0, fit the record, and simulate again at the word for a b."""
    at_zero = replace(base, a=a_word0)
    result, _ = run(at_zero, x, variances, seed)
    fit = coderecord.fit_code_record(x, result["code"], result["residue_code"], base.back_end_bits,
                                     base.back_end_span)
    word_ab, word_a = coderecord.pick_words(fit, 0)
    final = replace(base, a=loop.trimmed_gain(a_word0, 0, word_ab))
    _, output = run(final, x, variances, seed + 1000)
    return sndr_of(output), word_ab, word_a, fit


def draws(base, a_word0, variances, unit_sigma, cycles=CYCLES, seeds=DRAWS):
    """SNDR of every fixed draw after trim; the row takes the worst."""
    x = loop.sine(cycles + 2, AMPLITUDE, SIGNAL, SAMPLE_RATE)
    results = []
    for seed in seeds:
        params = drawn(base, seed, unit_sigma)
        results.append((seed,) + trimmed(params, a_word0, x, variances, seed))
    return results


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
        thresholds=np.asarray(found["thresholds"], dtype=float), rotation=True,
        distortion1=(found["c2"], found["c3"]), level_distortion1=found.get("c2_level", 0.0))
