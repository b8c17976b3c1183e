import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import input_sample  # noqa: E402

PERIOD = input_sample.PERIOD
N = 16
OMEGA = 2 * np.pi / (N * PERIOD)
NETLIST = """.subckt bootstrap VDD VSS VIN CLK CLKB GATE
* boost capacitor
xcboost top bottom cap_cmim w=28u l=28u
xmtop GATE turnon top top sg13_lv_pmos w=4u l=0.13u ng=2
xmoff GATE CLKB VSS VSS sg13_lv_nmos w=2u
+ l=0.13u ng=1
xwire GATE VSS cparasitic c=40f
xiso bottom VDD VSS isolbox w=6u l=8u
.ends bootstrap
"""


def sampled(amplitude, lag=0.0, second=0.0, third=0.0, phase=0.4):
    t = np.arange(N) * PERIOD
    signal = amplitude * np.sin(OMEGA * t + phase)
    unit = np.sin(OMEGA * t + phase)
    sample = amplitude * np.sin(OMEGA * (t - lag) + phase)
    sample += amplitude * (second * np.cos(2 * (OMEGA * t + phase)) + third * np.sin(3 * (OMEGA * t + phase)))
    return signal, sample, unit


def test_harmonics_of_the_error_against_the_fundamental():
    signal, sample, _ = sampled(0.25, second=1e-4, third=1e-3)
    result = input_sample.sampling_error(signal, sample, 1)
    assert result["harmonics_dbc"][2] == pytest.approx(-80.0, abs=0.01)
    assert result["harmonics_dbc"][3] == pytest.approx(-60.0, abs=0.01)
    assert result["amplitude"] == pytest.approx(0.25, rel=1e-9)


def test_lag_has_the_sign_of_a_late_sample():
    signal, sample, _ = sampled(0.25, lag=0.2e-9)
    assert input_sample.sampling_error(signal, sample, 1)["lag_s"] == pytest.approx(0.2e-9, rel=1e-3)
    signal, sample, _ = sampled(0.25, lag=-0.4e-9)
    assert input_sample.sampling_error(signal, sample, 1)["lag_s"] == pytest.approx(-0.4e-9, rel=1e-3)


def test_lag_of_the_minus_side_alone():
    plus, plus_sample, _ = sampled(0.25, lag=0.05e-9)
    minus, minus_sample, _ = sampled(-0.25, lag=1.35e-9)
    assert input_sample.sampling_error(minus, minus_sample, 1)["lag_s"] == pytest.approx(1.35e-9, rel=1e-3)
    differential = input_sample.sampling_error(plus - minus, plus_sample - minus_sample, 1)
    assert differential["lag_s"] == pytest.approx(0.7e-9, rel=1e-3)


def test_harmonics_that_fall_on_each_other_are_refused():
    with pytest.raises(input_sample.RecordError):
        input_sample.harmonic_bins(2, 16, (2, 3, 4))
    with pytest.raises(input_sample.RecordError):
        input_sample.harmonic_bins(1, 6, (2, 3, 4, 5))
    fundamental, bins = input_sample.harmonic_bins(2, 33, (2, 3))
    assert fundamental == 2 and bins == {2: 4, 3: 6}


def test_devices_read_from_the_netlist(tmp_path):
    path = tmp_path / "bootstrap.sp"
    path.write_text(NETLIST)
    devices = input_sample.read_devices(path)
    assert [d[0] for d in devices] == ["xcboost", "xmtop", "xmoff", "xiso"]
    assert devices[3][2] == {"well": "bottom", "ring": "vdd", "substrate": "vss"}
    assert devices[1][2] == {"d": "gate", "g": "turnon", "s": "top", "b": "top"}
    assert devices[2][2] == {"d": "gate", "g": "clkb", "s": "vss", "b": "vss"}


def test_unknown_device_is_refused(tmp_path):
    path = tmp_path / "bootstrap.sp"
    path.write_text(NETLIST.replace("cparasitic c=40f", "mystery"))
    with pytest.raises(input_sample.RecordError):
        input_sample.read_devices(path)


def record_with_stress(peak_time, peak):
    """Two clock edges at 10 and 30 ns; the gate-source pair of xmtop peaks at peak_time."""
    time = np.linspace(0, 40e-9, 4001)
    clock = np.where((time > 10e-9) & (time < 30e-9), 1.2, 0.0)
    record = {"time": time, "supply": np.full_like(time, 1.2), "clk_a": clock}
    base = {"gate": 0.3, "turnon": 0.0, "top": 1.0, "clkb": 0.0, "bottom": 0.3, "vdd": 0.5}
    for side in input_sample.SIDES:
        for name, value in base.items():
            record[f"{side}_{name}"] = np.full_like(time, value)
    bump = peak * np.exp(-(((time - peak_time) / 0.1e-9) ** 2))
    record["n_top"] = record["n_top"] + bump
    return record


def devices_from(tmp_path):
    path = tmp_path / "bootstrap.sp"
    path.write_text(NETLIST)
    return input_sample.read_devices(path)


def test_stress_at_an_edge_counts_anywhere_only(tmp_path):
    record = record_with_stress(10.3e-9, 0.7)
    worst = input_sample.stress(record, devices_from(tmp_path), 0.0)
    assert worst["anywhere"][0] == pytest.approx(1.7, abs=1e-3)
    assert worst["quiet"][0] == pytest.approx(1.0, abs=1e-3)
    assert "n xmtop" in worst["anywhere"][1]


def test_stress_away_from_the_edges_counts_both(tmp_path):
    record = record_with_stress(20e-9, 0.7)
    worst = input_sample.stress(record, devices_from(tmp_path), 0.0)
    assert worst["quiet"][0] == pytest.approx(1.7, abs=1e-3)


def test_stress_takes_the_magnitude_and_the_worse_side(tmp_path):
    # the top plate at -1 V puts 1.3 V on the boost capacitor and on xmtop's drain-source pair
    record = record_with_stress(20e-9, -2.0)
    worst = input_sample.stress(record, devices_from(tmp_path), 0.0)
    assert worst["quiet"][0] == pytest.approx(1.3, abs=1e-3)
    assert worst["quiet"][1].startswith("n ")
    record["p_top"] = record["p_top"] + 1.5
    worst = input_sample.stress(record, devices_from(tmp_path), 0.0)
    assert worst["quiet"][0] == pytest.approx(2.5, abs=1e-3)
    assert worst["quiet"][1].startswith("p xmtop")


def test_missing_node_fails(tmp_path):
    record = record_with_stress(20e-9, 0.7)
    del record["p_turnon"]
    with pytest.raises(input_sample.RecordError):
        input_sample.stress(record, devices_from(tmp_path), 0.0)


def write_record(path, columns, rows):
    with open(path, "w") as handle:
        handle.write(" ".join(columns) + "\n")
        for row in rows:
            handle.write(" ".join(f"{v:.9e}" for v in row) + "\n")


def test_garbled_and_truncated_records_fail(tmp_path):
    path = tmp_path / "input_sample.txt"
    path.write_text("time supply\n0 1.2\n1e-9 garbled\n")
    with pytest.raises(input_sample.RecordError):
        input_sample.read_record(path)
    path.write_text("time supply\n0 1.2\n1e-9\n")
    with pytest.raises(input_sample.RecordError):
        input_sample.read_record(path)
    path.write_text("")
    with pytest.raises(input_sample.RecordError):
        input_sample.read_record(path)
    assert input_sample.main(["--data", str(tmp_path / "absent.txt")]) == 1


def synthetic_bench(path, lag_minus=0.0):
    """A record shaped like the deck's: PH1 falls at 55 ns of each cycle, the plus side lags 0.1 ns."""
    cycles = 22
    time = np.arange(0, cycles * PERIOD, 0.05e-9)
    phase = np.mod(time, PERIOD)
    clock = np.clip((phase < 55e-9) * 1.2, 0, 1.2)
    x = 0.25 * np.sin(OMEGA * time)
    inp, inn = 0.6 + x, 0.6 - x
    # the bottom plates leave the input 2 ns after the fall of PH1
    tracking = phase < 57e-9
    bp1 = np.where(tracking, 0.6 + 0.25 * np.sin(OMEGA * (time - 0.1e-9)), 0.35)
    bn1 = np.where(tracking, 0.6 - 0.25 * np.sin(OMEGA * (time - lag_minus)), 0.85)
    clock_delayed = np.clip((phase < 57e-9) * 1.2, 0, 1.2)
    # the minus pin dips 30 mV 1 ns after the fall of PH1D, and 100 mV at the rise, which does not count
    dip = 0.03 * (np.abs(phase - 58e-9) < 0.2e-9) + 0.1 * (np.abs(phase - 1e-9) < 0.2e-9)
    columns = {"time": time, "supply": np.full_like(time, 1.2), "clk_ph1": clock, "clk_ph1d": clock_delayed,
               "inp": inp, "inn": inn - dip, "inp_source": inp, "inn_source": inn, "bp1": bp1, "bn1": bn1}
    for side, vin in (("p", inp), ("n", inn)):
        columns[f"{side}_vdd"] = np.full_like(time, 1.2)
        columns[f"{side}_vin"] = vin
        columns[f"{side}_clk"] = clock
        columns[f"{side}_clkb"] = 1.2 - clock
        columns[f"{side}_gate"] = (vin + 1.0) * (clock > 0)
        columns[f"{side}_top"] = np.where(clock > 0, vin + 1.0, 1.2)
        columns[f"{side}_bottom"] = np.where(clock > 0, vin, 0.0)
        columns[f"{side}_turnon"] = np.where(clock > 0, 0.0, 1.2)
    write_record(path, list(columns), np.column_stack(list(columns.values())))


def test_whole_record(tmp_path, capsys):
    path = tmp_path / "input_sample.txt"
    netlist = tmp_path / "bootstrap.sp"
    netlist.write_text(NETLIST)
    synthetic_bench(path, lag_minus=1.35e-9)
    assert input_sample.main(["--data", str(path), "--netlist", str(netlist)]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(figures["lag_p_ns"]) == pytest.approx(0.1, abs=0.005)
    assert float(figures["lag_n_ns"]) == pytest.approx(1.35, abs=0.01)
    assert float(figures["lag_ns"]) == pytest.approx(1.35, abs=0.01)
    assert float(figures["input_amplitude_v"]) == pytest.approx(0.5, rel=1e-3)
    assert float(figures["turnoff_kick_mv"]) == pytest.approx(30, abs=0.5)
    # xmtop's gate-source pair is the top plate over the grounded turn-on node
    assert float(figures["stress_quiet_v"]) == pytest.approx(1.85, abs=0.01)
    assert float(figures["stress_supply_ratio"]) == pytest.approx(1.85 / 1.2, abs=0.01)


def test_whole_record_without_the_source_fails(tmp_path):
    path = tmp_path / "input_sample.txt"
    netlist = tmp_path / "bootstrap.sp"
    netlist.write_text(NETLIST)
    synthetic_bench(path)
    text = path.read_text().replace("inn_source", "inn_other")
    path.write_text(text)
    assert input_sample.main(["--data", str(path), "--netlist", str(netlist)]) == 1


def test_whole_record_without_a_node_fails(tmp_path):
    path = tmp_path / "input_sample.txt"
    netlist = tmp_path / "bootstrap.sp"
    netlist.write_text(NETLIST.replace("turnon", "release"))
    synthetic_bench(path)
    assert input_sample.main(["--data", str(path), "--netlist", str(netlist)]) == 1
