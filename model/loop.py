from dataclasses import dataclass, field

import numpy as np

ELEMENTS = 30
THRESHOLDS = (2 * np.arange(1, 31) - 31) / 60
TRIM_STEP = 0.005


@dataclass
class LoopParameters:
    a: float = 0.5
    b: float = 2.0
    leak1: float = 0.0
    leak2: float = 0.0
    offset1: float = 0.0
    offset2: float = 0.0
    residue_gain: float = 8.0
    residue_limit: float = np.inf
    v1_limit: float = np.inf
    v2_limit: float = np.inf
    back_end_bits: int = 12
    back_end_span: float = 1.0
    thresholds: np.ndarray = field(default_factory=lambda: THRESHOLDS.copy())
    units: np.ndarray = field(default_factory=lambda: np.ones(ELEMENTS))
    rotation: bool = True
    distortion1: tuple = ()
    level_distortion1: float = 0.0


def level(code):
    return (2 * np.asarray(code) - ELEMENTS) / (2 * ELEMENTS)


def back_end_step(bits=12, span=1.0):
    return span / 2**bits


def back_end_code(residue, bits=12, span=1.0):
    limit = 2 ** (bits - 1)
    code = np.round(np.asarray(residue) / back_end_step(bits, span))
    return np.clip(code, -limit, limit - 1).astype(int)


def distorted(x, coefficients):
    x = np.asarray(x, dtype=float)
    return x + sum(c * x ** (power + 2) for power, c in enumerate(coefficients))


def simulate(params, x, noise1=None, noise2=None):
    x = np.asarray(x, dtype=float)
    cycles = x.size
    noise1 = np.zeros(cycles) if noise1 is None else np.asarray(noise1, dtype=float)
    noise2 = np.zeros(cycles) if noise2 is None else np.asarray(noise2, dtype=float)
    if noise1.shape != x.shape or noise2.shape != x.shape:
        raise ValueError("noise records must have one entry a cycle")

    units = np.asarray(params.units, dtype=float)
    thresholds = np.asarray(params.thresholds, dtype=float)
    if units.shape != (ELEMENTS,) or thresholds.shape != (ELEMENTS,):
        raise ValueError(f"units and thresholds need {ELEMENTS} entries each")
    sampled = units.mean() * distorted(x, params.distortion1)
    keep1, keep2 = 1 - params.leak1, 1 - params.leak2
    elements = np.arange(ELEMENTS)

    code = np.zeros(cycles, dtype=int)
    dac = np.zeros(cycles)
    v1 = np.zeros(cycles)
    v2 = np.zeros(cycles)
    selection = np.zeros((cycles, ELEMENTS), dtype=bool)
    state1 = state2 = 0.0
    pointer = 0
    for n in range(cycles):
        v1[n], v2[n] = state1, state2
        count = int(np.count_nonzero(state2 > thresholds))
        chosen = (elements - pointer) % ELEMENTS < count
        if params.rotation:
            pointer = (pointer + count) % ELEMENTS
        feedback = (0.5 / ELEMENTS) * float(units @ (2.0 * chosen - 1.0))
        code[n], dac[n], selection[n] = count, feedback, chosen
        even = params.level_distortion1 * level(count) ** 2

        state1, state2 = (keep1 * state1 + params.a * (sampled[n] - feedback + even) + params.offset1 + noise1[n],
                          keep2 * state2 + params.b * (state1 - feedback) + params.offset2 + noise2[n])
        state1 = min(max(state1, -params.v1_limit), params.v1_limit)
        state2 = min(max(state2, -params.v2_limit), params.v2_limit)

    levels = level(code)
    residue = np.clip(params.residue_gain * (v2 - levels), -params.residue_limit, params.residue_limit)
    return {"code": code, "level": levels, "dac": dac, "v1": v1, "v2": v2, "residue": residue,
            "residue_code": back_end_code(residue, params.back_end_bits, params.back_end_span),
            "selection": selection}


def cancelled(code, residue_code, back_end_bits=12, back_end_span=1.0):
    # the first two entries only prime the (1 - z^-1)^2 filter
    estimate = np.asarray(residue_code) * back_end_step(back_end_bits, back_end_span) / 8
    shaped = estimate[2:] - 2 * estimate[1:-1] + estimate[:-2]
    return level(code)[2:] + shaped


def sine(cycles, amplitude=0.25, frequency=125e3, sample_rate=8e6, phase=0.0):
    return amplitude * np.sin(2 * np.pi * frequency / sample_rate * np.arange(cycles) + phase)


def trimmed_gain(a_at_word, word_from, word_to, step=TRIM_STEP):
    return a_at_word * (1 + step * word_from) / (1 + step * word_to)
