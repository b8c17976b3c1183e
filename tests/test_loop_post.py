import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
sys.path.insert(0, str(Path(__file__).resolve().parent / "cases"))
import loop_post  # noqa: E402
import make_loop_cases  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"

N = 128
n = np.arange(N)


def tone(amplitude, bin_index, phase=0.3):
    return amplitude * np.sin(2 * np.pi * bin_index * n / N + phase)


def ideal_loop(amplitude, cycles, leak=0.0):
    # second-order loop of the plan: V1 = a I (X - Y), V2 = b I (V1 - Y), 31 levels
    x = amplitude * np.sin(2 * np.pi * loop_post.SIGNAL / loop_post.SAMPLE_RATE * np.arange(cycles) + 0.2)
    v1 = v2 = 0.0
    v2s, levels = [], []
    for k in range(cycles):
        count = int(np.clip(np.floor(30 * v2 + 15.5) + 0, 0, 30))
        level = (2 * count - 30) / 60
        v2s.append(v2)
        levels.append(level)
        v1, v2 = (1 - leak) * v1 + 0.5 * (x[k] - level), (1 - leak) * v2 + 2 * (v1 - level)
    v2s, levels = np.array(v2s), np.array(levels)
    return v2s, levels, 8 * (v2s - levels)


def test_sndr_reports_a_known_tone_ratio():
    record = tone(0.25, 2) + tone(0.25e-3, 5)
    assert loop_post.sndr(record, N) == pytest.approx(60.0, abs=0.01)


def test_sndr_follows_the_amplitude():
    base = loop_post.sndr(tone(0.25, 2) + tone(1e-3, 7), N)
    doubled = loop_post.sndr(tone(0.5, 2) + tone(1e-3, 7), N)
    assert doubled - base == pytest.approx(20 * np.log10(2), abs=0.01)


def test_sndr_ignores_dc_and_out_of_band():
    record = tone(0.25, 2) + tone(2.5e-3, 6) + 0.1 + tone(0.1, 30)
    assert loop_post.sndr(record, N) == pytest.approx(40.0, abs=0.01)


def test_sndr_fails_on_a_truncated_record():
    with pytest.raises(loop_post.RecordError):
        loop_post.sndr(tone(0.25, 2)[:-1], N)


def test_sndr_fails_on_a_garbled_record():
    record = tone(0.25, 2)
    record[40] = np.nan
    with pytest.raises(loop_post.RecordError):
        loop_post.sndr(record, N)


def test_cancellation_of_an_ideal_loop():
    v2, level, residue = ideal_loop(0.25, N + 2)
    assert loop_post.sndr(level[2:], N) < 60
    assert loop_post.sndr(loop_post.cancel(level, residue), N) > 100
    assert loop_post.sndr(loop_post.cancel(level, -residue), N) < 55
    assert loop_post.sndr(loop_post.cancel(level, np.roll(residue, 1)), N) < 60


def test_residue_error():
    v2, level, residue = ideal_loop(0.25, N)
    assert loop_post.residue_error(v2, level, residue) < 1e-12
    assert loop_post.residue_error(v2, level, residue + 8e-3) == pytest.approx(1e-3)


def test_quantize_steps_and_clips():
    step = 1 / 4096
    assert loop_post.quantize(0.6 * step) == pytest.approx(step)
    assert loop_post.quantize(2.0) < 0.5


def write_record(path, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, data)


def synthetic_record(cycles):
    # V2 holds its cycle's value only up to just after the fall of P1, so a wrong instant reads -1
    time = np.arange(0, cycles * loop_post.PERIOD, 0.5e-9)
    phase = np.mod(time, loop_post.PERIOD)
    index = np.floor(time / loop_post.PERIOD)
    v2 = np.where(phase < 56e-9, 1e-3 * index, -1.0)
    columns = {"time": time, "v2p": 0.6 + v2 / 2, "v2n": 0.6 - v2 / 2,
               "resp": 0.6 + 0.04 * np.ones_like(time), "resn": 0.6 - 0.04 * np.ones_like(time),
               "vdd": 1.2 * np.ones_like(time), "ivdd": -1e-3 * np.ones_like(time)}
    for k in range(1, 31):
        columns[f"s{k}"] = np.where(k <= 16, 1.2, 0.0) * np.ones_like(time)
        columns[f"sb{k}"] = 1.2 - columns[f"s{k}"]
    for bit in range(5):
        columns[f"code{bit}"] = np.where(bit == 4, 1.2, 0.0) * np.ones_like(time)
    for name in ("vrefp", "vrefn", "vcm", "vcmi"):
        columns[name] = 0.5 * np.ones_like(time)
        columns["i" + name] = np.zeros_like(time)
    for k in loop_post.GATED_COMPARATORS:
        for gate in ("gatep", "gaten", "gaterefp", "gaterefn"):
            columns[f"{gate}{k}"] = 0.5 * np.ones_like(time)
    return columns


def test_cycles_reads_each_figure_at_its_edge(tmp_path):
    path = tmp_path / "loop.txt"
    write_record(path, synthetic_record(12))
    record = loop_post.read_record(path)
    figures = loop_post.cycles(record, 4, 6)
    assert figures["v2"] == pytest.approx(1e-3 * np.arange(2, 10))
    assert figures["level"] == pytest.approx(np.full(8, 2 / 60))
    assert figures["residue"] == pytest.approx(np.full(8, 0.08))
    assert loop_post.power_mw(record, 2, 8) == pytest.approx(1.2)


def test_power_gives_a_sinking_reference_no_credit(tmp_path):
    columns = synthetic_record(6)
    columns["ivrefp"] = 1e-3 * np.ones_like(columns["time"])
    path = tmp_path / "loop.txt"
    write_record(path, columns)
    assert loop_post.power_mw(loop_post.read_record(path), 1, 4) == pytest.approx(1.2)


def known():
    return loop_post.read_record(CASES / "loop_known.txt")


def test_known_record_figures_at_their_edges():
    figures = loop_post.cycles(known(), 2, 6)
    assert figures["v2"] == pytest.approx(make_loop_cases.V2, abs=1e-9)
    assert figures["level"] == pytest.approx(loop_post.dac_level(make_loop_cases.COUNT), abs=1e-9)
    assert figures["residue"] == pytest.approx(make_loop_cases.RESIDUE, abs=1e-9)
    assert figures["common"][0] == pytest.approx(make_loop_cases.COMMON1, abs=1e-9)
    assert figures["common"][1] == pytest.approx(make_loop_cases.COMMON30, abs=1e-9)


def test_known_record_counts_the_selected_elements():
    assert np.array_equal(loop_post.cycles(known(), 2, 6)["count"], make_loop_cases.COUNT)


def test_an_element_on_both_references_fails():
    with pytest.raises(loop_post.RecordError, match="cycle 3: element 7 reaches both references"):
        loop_post.cycles(loop_post.read_record(CASES / "loop_both_references.txt"), 2, 6)


def test_code_one_cycle_late_fails():
    # cycle 2 selects 16 elements while CODE still reads the 15 of cycle 1
    with pytest.raises(loop_post.RecordError, match="cycle 2: CODE reads 15 .* against 16"):
        loop_post.cycles(loop_post.read_record(CASES / "loop_code_late.txt"), 4, 4)


def test_an_element_on_neither_reference_fails():
    record = dict(known())
    phase = np.mod(record["time"], loop_post.PERIOD)
    cycle = np.floor(record["time"] / loop_post.PERIOD)
    record["sb12"] = np.where((cycle == 5) & (phase > 80e-9), 0.0, record["sb12"])
    record["s12"] = np.where((cycle == 5) & (phase > 80e-9), 0.0, record["s12"])
    with pytest.raises(loop_post.RecordError, match="cycle 5: element 12 reaches neither reference"):
        loop_post.cycles(record, 2, 6)


def test_an_element_that_changes_reference_in_phase_2_fails():
    record = dict(known())
    phase = np.mod(record["time"], loop_post.PERIOD)
    cycle = np.floor(record["time"] / loop_post.PERIOD)
    late = (cycle == 4) & (phase >= 90e-9) & (phase <= 123.7e-9)
    record["s20"] = np.where(late, 1.2 - record["s20"], record["s20"])
    record["sb20"] = np.where(late, 1.2 - record["sb20"], record["sb20"])
    with pytest.raises(loop_post.RecordError, match="cycle 4: element 20 changes reference"):
        loop_post.cycles(record, 2, 6)


def test_an_unknown_selection_fails():
    # dac_bridge drives an unknown as half the supply, which is neither level
    record = dict(known())
    record["s3"] = np.full_like(record["s3"], 0.6)
    record["sb3"] = np.full_like(record["sb3"], 0.6)
    with pytest.raises(loop_post.RecordError, match="element 3 reaches neither reference"):
        loop_post.cycles(record, 2, 6)


@pytest.mark.parametrize("case", ["loop_both_references.txt", "loop_code_late.txt"])
def test_main_gives_no_figures_on_a_logic_fault(case, capsys):
    assert loop_post.main(["--data", str(CASES / case), "--reset-cycles", "0", "--settle-cycles", "2",
                           "--cycles", "4"]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "loop_post: cycle" in captured.err


def test_harmonics_of_known_tones():
    output = tone(0.25, 2) + tone(0.25e-3, 4) + tone(2.5e-3, 6) + tone(1e-3, 20)
    result = loop_post.harmonics_dbc(output, N)
    assert result[2] == pytest.approx(-60.0, abs=1e-6)
    assert result[3] == pytest.approx(-40.0, abs=1e-6)


def test_harmonics_fail_on_a_short_record():
    with pytest.raises(loop_post.RecordError):
        loop_post.harmonics_dbc(tone(0.25, 2)[:-1], N)


def test_known_record_common_mode():
    # comparator 30 at -4.5 mV in cycle 2; the dip on either side of PL's rise would read about -50 mV
    figures = loop_post.cycles(known(), 2, 6)
    assert loop_post.worst(figures["common"]) == pytest.approx(-4.5e-3, abs=1e-9)


def test_common_mode_worst_of_either_comparator():
    record = known()
    swapped = dict(record)
    swapped["gatep1"], swapped["gatep30"] = record["gatep30"], record["gatep1"]
    swapped["gaten1"], swapped["gaten30"] = record["gaten30"], record["gaten1"]
    figures = loop_post.cycles(swapped, 2, 6)
    assert figures["common"][0] == pytest.approx(make_loop_cases.COMMON30, abs=1e-9)
    assert loop_post.worst(figures["common"]) == pytest.approx(-4.5e-3, abs=1e-9)


def test_common_mode_against_the_reference_gates():
    # the switches' lift on all four gates cancels, and a reference pair 2 mV higher reads 2 mV lower
    record = dict(known())
    assert loop_post.worst(loop_post.cycles(record, 2, 6)["common"]) == pytest.approx(-4.5e-3, abs=1e-9)
    record["gaterefp30"] = record["gaterefp30"] + 2e-3
    record["gaterefn30"] = record["gaterefn30"] + 2e-3
    figures = loop_post.cycles(record, 2, 6)
    assert loop_post.worst(figures["common"]) == pytest.approx(-6.5e-3, abs=1e-9)


@pytest.mark.parametrize("values, expected", [
    ([3e-3, -4.5e-3], -4.5e-3),
    ([-4.5e-3, 3e-3], -4.5e-3),
    ([4.5e-3, -3e-3], 4.5e-3),
    ([-3e-3, 4.5e-3], 4.5e-3),
    ([[1e-3, -2e-3], [0.5e-3, 2.5e-3]], 2.5e-3),
])
def test_worst_keeps_the_sign_in_either_order(values, expected):
    assert loop_post.worst(np.array(values)) == pytest.approx(expected)


def test_worst_of_nothing_fails():
    with pytest.raises(loop_post.RecordError):
        loop_post.worst(np.array([]))


def test_known_record_flash_error():
    # cycle 4: V2 -45 mV against a level of -66.7 mV, 21.7 mV off, 5 mV past half a step
    figures = loop_post.cycles(known(), 2, 6)
    assert loop_post.flash_error(figures["v2"], figures["level"]) == pytest.approx(5e-3, abs=1e-9)


@pytest.mark.parametrize("v2, level, expected", [
    ([0.02, -0.03], [0.0, 0.0], 0.03 - 1 / 60),
    ([-0.03, 0.02], [0.0, 0.0], 0.03 - 1 / 60),
    ([0.01, 0.06], [0.0, 1 / 30], 0.06 - 1 / 30 - 1 / 60),
    ([0.0, 0.04], [0.0, 0.0], 0.04 - 1 / 60),
])
def test_flash_error_worst_in_either_order_and_sign(v2, level, expected):
    assert loop_post.flash_error(np.array(v2), np.array(level)) == pytest.approx(expected)


def test_known_record_power():
    # 1.2 mW from VDD, none from VREFP, which sinks, 0.07 mW from VREFN, and 0.06 mW from VCM on average
    assert loop_post.power_mw(known(), 2, 4) == pytest.approx(1.33, abs=1e-9)


def test_power_counts_a_source_on_its_average():
    # VCM delivers 0.18 mW and takes 0.06 mW by turns, so it counts 0.06 mW, not 0.09 mW
    record = dict(known())
    record["ivcm"] = np.zeros_like(record["ivcm"])
    without = loop_post.power_mw(record, 2, 4)
    assert loop_post.power_mw(known(), 2, 4) - without == pytest.approx(0.06, abs=1e-9)


def test_power_counts_a_spike_between_record_points():
    # 100 mA for 0.2 ns in every cycle adds 1.2 V x 100 mA x 0.2 / 125 = 0.192 mW
    record = dict(known())
    time = record["time"]
    cycle = np.floor(time / loop_post.PERIOD) * loop_post.PERIOD
    spike = np.array([0.0, 3.0, 3.001, 3.2, 3.201]) * 1e-9
    added = np.unique(np.concatenate([time, (cycle[:, None] + spike[None, :]).ravel()]))
    added = added[added <= time[-1]]
    spiked = {name: np.interp(added, time, values) for name, values in record.items()}
    phase = np.round((added - np.floor(added / loop_post.PERIOD) * loop_post.PERIOD) * 1e12)
    spiked["ivdd"] = spiked["ivdd"] - np.where((phase >= 3001) & (phase <= 3200), 0.1, 0.0)
    assert loop_post.power_mw(spiked, 2, 4) - loop_post.power_mw(known(), 2, 4) == pytest.approx(0.192, rel=0.01)


@pytest.mark.parametrize("case", ["loop_garbled.txt", "loop_truncated.txt", "none.txt"])
def test_damaged_records_fail(case):
    with pytest.raises(loop_post.RecordError):
        loop_post.read_record(CASES / case)


def test_a_missing_code_column_fails():
    record = dict(known())
    del record["code2"]
    with pytest.raises(loop_post.RecordError, match="code2"):
        loop_post.cycles(record, 2, 6)


def test_a_missing_gate_column_fails():
    record = loop_post.read_record(CASES / "loop_no_gate.txt")
    with pytest.raises(loop_post.RecordError):
        loop_post.cycles(record, 2, 6)


def test_main_prints_every_figure(tmp_path, capsys):
    # one cycle more than the figures read, so the power window ends inside the record
    cycles = 4 + 16 + 64 + 1
    x = 0.25 * np.sin(2 * np.pi * loop_post.SIGNAL / loop_post.SAMPLE_RATE * np.arange(cycles) + 0.2)
    count = np.clip(np.round(30 * x + 15), 0, 30).astype(int)
    level = loop_post.dac_level(count)
    v2 = level + 0.01 * np.cos(2 * np.pi * np.arange(cycles) / 5)
    common1 = np.full(cycles, 1e-3)
    common30 = np.full(cycles, -2e-3)
    common30[40] = -3.5e-3
    path = tmp_path / "loop.txt"
    make_loop_cases.write(path, make_loop_cases.record(v2, count, 8 * (v2 - level), common1, common30))
    assert loop_post.main(["--data", str(path), "--cycles", "64"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["residue_error_mv"]) == pytest.approx(0.0, abs=1e-4)
    assert np.isfinite(float(printed["cancelled_sndr_db"]))
    assert float(printed["power_mw"]) == pytest.approx(1.33, abs=1e-3)
    assert float(printed["v2_cm_mv"]) == pytest.approx(-3.5, abs=1e-3)
    assert float(printed["flash_error_mv"]) == pytest.approx(10 - 1e3 / 60, abs=1e-3)
    assert float(printed["harmonic2_dbc"]) < 0
    assert float(printed["harmonic3_dbc"]) < 0


def test_read_record_fails_on_garbage(tmp_path):
    path = tmp_path / "loop.txt"
    path.write_text("time v2p\n0 0.6\n1e-9 abc\n")
    with pytest.raises(loop_post.RecordError):
        loop_post.read_record(path)


def test_read_record_fails_on_a_missing_file(tmp_path):
    with pytest.raises(loop_post.RecordError):
        loop_post.read_record(tmp_path / "none.txt")


def test_main_fails_on_a_short_record(tmp_path, capsys):
    path = tmp_path / "loop.txt"
    write_record(path, synthetic_record(12))
    assert loop_post.main(["--data", str(path)]) == 1


def test_committed_known_record_matches_its_generator(tmp_path):
    path = tmp_path / "loop_known.txt"
    columns = make_loop_cases.record(make_loop_cases.V2, make_loop_cases.COUNT, make_loop_cases.RESIDUE,
                                     make_loop_cases.COMMON1, make_loop_cases.COMMON30)
    make_loop_cases.write(path, columns)
    assert path.read_text() == (CASES / "loop_known.txt").read_text()
