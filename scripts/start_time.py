import os
import sys

import numpy as np

RECORD_NAME = "bias_current.txt"
NOMINAL_CURRENT = 30e-6
BAND = 0.10
SETTLED_WINDOW = 1e-6
SUPPLY_TOLERANCE = 1e-4


class RecordError(ValueError):
    pass


def read_record(path):
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = np.loadtxt(handle, ndmin=2)
    except (OSError, ValueError) as error:
        raise RecordError(f"{path}: {error}") from error
    if header[:1] != ["time"] or rows.shape[1] != 3 or rows.shape[0] < 10:
        raise RecordError(f"{path}: expected columns time, current and supply")
    if not np.all(np.isfinite(rows)):
        raise RecordError(f"{path}: values that are not finite")
    time, current, supply = rows.T
    if np.any(np.diff(time) < 0):
        raise RecordError(f"{path}: time runs backwards")
    return time, current, supply


def ramp_end(time, supply):
    reached = supply >= supply[-1] - SUPPLY_TOLERANCE
    return time[np.argmax(reached)]


def settled_current(time, current):
    return float(np.mean(current[time >= time[-1] - SETTLED_WINDOW]))


def start_time(time, current, supply, nominal=NOMINAL_CURRENT):
    """Seconds from the ramp end to the last entry into the band, or None if the bias never ran."""
    settled = settled_current(time, current)
    if not settled > nominal / 2:
        return None
    outside = np.abs(current - settled) > BAND * settled
    if not outside.any():
        return 0.0
    last = np.flatnonzero(outside)[-1]
    if last == len(time) - 1:
        return None

    # interpolate the band crossing between the last sample outside and the next
    edge = settled + np.sign(current[last] - settled) * BAND * settled
    fraction = (edge - current[last]) / (current[last + 1] - current[last])
    entry = time[last] + fraction * (time[last + 1] - time[last])
    return max(0.0, entry - ramp_end(time, supply))


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        time, current, supply = read_record(os.path.join(folder, RECORD_NAME))
    except RecordError as error:
        print(error, file=sys.stderr)
        return 1
    delay = start_time(time, current, supply)
    if delay is None:
        # a bias that never ran is reported as not started by the end of the record, which fails the row
        print(f"bias current settled at {settled_current(time, current) * 1e6:.2f} uA, "
              f"below half of {NOMINAL_CURRENT * 1e6:.0f} uA or still outside its band", file=sys.stderr)
        delay = time[-1] - ramp_end(time, supply)
    print(f"start_us = {delay * 1e6:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
