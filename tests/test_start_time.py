import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import start_time  # noqa: E402

VDD = 1.2
TAU = 1e-6


def record(ramp, current, stop=30e-6, step=5e-9):
    time = np.arange(0, stop + step / 2, step)
    supply = VDD * np.clip(time / ramp, 0, 1) if ramp > 0 else np.full_like(time, VDD)
    return time, current(time), supply


def first_order(final, delay):
    return lambda t: final * (1 - np.exp(-np.clip(t - delay, 0, None) / TAU))


def write(folder, time, current, supply):
    path = folder / start_time.RECORD_NAME
    rows = np.column_stack([time, current, supply])
    np.savetxt(path, rows, header="time ibias v(vdd)", comments=" ")
    return path


def run_main(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(ROOT / "scripts" / "start_time.py")],
                          env=environment, capture_output=True, text=True)


def test_first_order_start_after_the_ramp():
    # enters the 10 % band ln(10) time constants after it starts
    time, current, supply = record(10e-6, first_order(30e-6, 10e-6))
    delay = start_time.start_time(time, current, supply)
    assert delay == pytest.approx(TAU * math.log(10), rel=2e-3)


def test_start_counts_from_the_ramp_end():
    time, current, supply = record(0.1e-6, first_order(30e-6, 2e-6))
    delay = start_time.start_time(time, current, supply)
    assert delay == pytest.approx(1.9e-6 + TAU * math.log(10), rel=2e-3)


def test_settling_before_the_ramp_end_gives_zero():
    time, current, supply = record(10e-6, first_order(30e-6, 1e-6))
    assert start_time.start_time(time, current, supply) == 0.0


def test_last_entry_counts_after_an_overshoot():
    def ringing(t):
        shifted = np.clip(t - 1e-6, 0, None)
        return 30e-6 * (1 - np.exp(-shifted / 2e-6) * np.cos(2 * np.pi * shifted / 2e-6))

    time, current, supply = record(0.0, ringing)
    delay = start_time.start_time(time, current, supply)
    outside = np.abs(current - 30e-6) > 3e-6
    assert delay == pytest.approx(time[np.flatnonzero(outside)[-1]], abs=10e-9)
    assert delay > 1e-6 + 2e-6 * math.log(10) * 0.9


def test_dead_bias_reports_the_whole_record(tmp_path):
    time, current, supply = record(0.0, lambda t: np.full_like(t, 1e-12))
    assert start_time.start_time(time, current, supply) is None
    write(tmp_path, time, current, supply)
    result = run_main(tmp_path)
    assert result.returncode == 0
    value = float(result.stdout.split("=")[1])
    assert value == pytest.approx((time[-1] - start_time.ramp_end(time, supply)) * 1e6, rel=1e-3)
    assert value > 5


def test_bias_settling_below_half_nominal_gives_no_value():
    time, current, supply = record(0.1e-6, first_order(14e-6, 0.5e-6))
    assert start_time.start_time(time, current, supply) is None


def test_main_prints_the_figure_in_microseconds(tmp_path):
    write(tmp_path, *record(10e-6, first_order(30e-6, 11e-6)))
    result = run_main(tmp_path)
    assert result.returncode == 0
    name, value = result.stdout.strip().split(" = ")
    assert name == "start_us"
    assert float(value) == pytest.approx(1 + math.log(10), rel=2e-3)


def test_missing_record_fails(tmp_path):
    result = run_main(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""


@pytest.mark.parametrize("text", [
    "",
    "time ibias v(vdd)\n",
    "time ibias v(vdd)\n0 1e-6\n1e-9 2e-6\n",
    "time ibias v(vdd)\n" + "0 nan 1.2\n" * 20,
    "time ibias v(vdd)\n" + "0 1e-6 garbled\n" * 20,
    "ibias\n" + "0 1e-6 1.2\n" * 20,
])
def test_garbled_record_fails(tmp_path, text):
    (tmp_path / start_time.RECORD_NAME).write_text(text)
    result = run_main(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""


def test_time_running_backwards_fails(tmp_path):
    time, current, supply = record(0.0, first_order(30e-6, 1e-6))
    write(tmp_path, time[::-1], current, supply)
    assert run_main(tmp_path).returncode != 0
