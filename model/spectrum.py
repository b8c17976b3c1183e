import numpy as np

SAMPLE_RATE = 8e6
SIGNAL = 125e3
BAND = 500e3


class RecordError(ValueError):
    pass


def checked(record, length):
    try:
        record = np.asarray(record, dtype=float)
    except (TypeError, ValueError) as error:
        raise RecordError(f"record holds a value that is not a number: {error}") from error
    if record.ndim != 1 or record.size != length:
        raise RecordError(f"record of {record.size} samples, {length} expected")
    if not np.all(np.isfinite(record)):
        raise RecordError("record holds a value that is not finite")
    return record


def last_bin(length, sample_rate, band):
    last = int(np.floor(band * length / sample_rate))
    if last < 1 or last >= length // 2:
        raise RecordError(f"a band of {band:g} Hz holds no bin of a {length}-sample record below Nyquist")
    return last


def sndr(record, length, sample_rate=SAMPLE_RATE, signal=SIGNAL, band=BAND):
    record = checked(record, length)
    signal_bin = signal * length / sample_rate
    if abs(signal_bin - round(signal_bin)) > 1e-9:
        raise RecordError("the record does not hold whole periods of the signal")
    signal_bin = int(round(signal_bin))
    power = np.abs(np.fft.rfft(record)) ** 2
    in_band = power[1:last_bin(length, sample_rate, band) + 1]
    signal_power = power[signal_bin]
    error_power = in_band.sum() - signal_power
    if signal_power <= 0:
        raise RecordError("no signal in the record")
    if error_power <= 0:
        return float("inf")
    return float(10 * np.log10(signal_power / error_power))


def in_band_power(record, length, sample_rate=SAMPLE_RATE, band=BAND):
    # mean square of the record's content from the first bin to the band edge, so a sine of amplitude A gives A^2 / 2
    record = checked(record, length)
    power = np.abs(np.fft.rfft(record)) ** 2
    return float(2 * power[1:last_bin(length, sample_rate, band) + 1].sum() / length**2)
