import numpy as np

NOMINAL_GAIN = 0.5
TRIM_STEP = 0.005
WORD_MIN = -8
WORD_MAX = 7


def fit_integrator(v1, x, d, cycles=None):
    """Least-squares fit of v1[n+1] = p v1[n] + g (x[n] - d[n]) + o.

    v1 holds one more sample than x and d. Returns p, g, o and the rms residual.
    """
    v1 = np.asarray(v1, dtype=float)
    x = np.asarray(x, dtype=float)
    d = np.asarray(d, dtype=float)
    if v1.ndim != 1 or x.ndim != 1 or d.ndim != 1:
        raise ValueError("records must be one-dimensional")
    if len(x) != len(d) or len(v1) != len(x) + 1:
        raise ValueError(f"record lengths do not match: v1 {len(v1)}, x {len(x)}, d {len(d)}")
    if cycles is not None and len(x) != cycles:
        raise ValueError(f"record holds {len(x)} cycles, {cycles} expected")
    if len(x) < 8:
        raise ValueError("record too short to fit three coefficients")
    if not (np.all(np.isfinite(v1)) and np.all(np.isfinite(x)) and np.all(np.isfinite(d))):
        raise ValueError("record holds a value that is not a number")

    u = x - d
    a = np.column_stack([v1[:-1], u, np.ones_like(u)])
    if np.linalg.matrix_rank(a) < 3:
        raise ValueError("record does not excite all three coefficients")
    (p, g, o), *_ = np.linalg.lstsq(a, v1[1:], rcond=None)
    residual = float(np.sqrt(np.mean((a @ np.array([p, g, o]) - v1[1:]) ** 2)))
    return float(p), float(g), float(o), residual


def gain_error(g, nominal=NOMINAL_GAIN):
    """Relative gain error, g / nominal - 1."""
    return g / nominal - 1.0


def clamp_word(w):
    return int(min(WORD_MAX, max(WORD_MIN, w)))


def pick_word(error_at_zero, step=TRIM_STEP):
    """Word that brings the gain measured at w = 0 nearest to nominal.

    The integrating capacitor scales by 1 + step w, so the gain scales by its inverse.
    """
    if not np.isfinite(error_at_zero):
        raise ValueError("gain error is not a number")
    low = clamp_word(np.floor(error_at_zero / step))
    high = clamp_word(low + 1)
    return min((low, high), key=lambda w: abs(predicted_error(error_at_zero, w, step)))


def predicted_error(error_at_zero, w, step=TRIM_STEP):
    """Gain error expected at word w from the error measured at w = 0."""
    return (1.0 + error_at_zero) / (1.0 + step * w) - 1.0


def neighbour(w, error_at_w):
    """The adjacent word on the side that moves the gain toward nominal."""
    return clamp_word(w + 1 if error_at_w > 0 else w - 1)


def trim_bits(w):
    """TRIM3..TRIM0 of a two's-complement word."""
    if w != clamp_word(w):
        raise ValueError(f"trim word {w} outside {WORD_MIN}..{WORD_MAX}")
    code = w & 0xF
    return tuple((code >> b) & 1 for b in (3, 2, 1, 0))
