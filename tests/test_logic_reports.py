import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import logic_reports as reports  # noqa: E402

ELEMENTS = reports.ELEMENTS


# printed figures

def test_figures_are_read_by_name():
    text = "checks = 96663\nplanned = 96663\nnote: something\nfailures = 0\n"
    assert reports.read_figures(text, ["checks", "failures"]) == {"checks": 96663, "failures": 0}


def test_missing_figure_fails():
    with pytest.raises(reports.ReportError, match="no failures"):
        reports.read_figures("checks = 12\n", ["checks", "failures"])


def test_garbled_figure_fails():
    with pytest.raises(reports.ReportError, match="not a number"):
        reports.read_figures("failures = 1x2\n", ["failures"])


def test_figure_printed_twice_fails():
    with pytest.raises(reports.ReportError, match="twice"):
        reports.read_figures("failures = 0\nfailures = 3\n", ["failures"])


def test_figure_that_is_not_finite_fails():
    with pytest.raises(reports.ReportError, match="not finite"):
        reports.read_figures("failures = nan\n", ["failures"])


# reference

def test_sequence_visits_every_code_at_every_pointer_once():
    codes = reports.every_code_every_pointer()
    pairs = []
    pointer = 0
    for code in codes:
        pairs.append((pointer, code))
        pointer = (pointer + code) % ELEMENTS
    assert len(codes) == ELEMENTS * (ELEMENTS + 1)
    assert set(pairs) == {(p, c) for p in range(ELEMENTS) for c in range(ELEMENTS + 1)}


def test_reference_rotates_by_the_level():
    rotation = reports.Rotation()
    assert rotation.select(reports.thermometer(3)) == [1, 1, 1] + [0] * 27
    rotation.advance(reports.thermometer(3))
    assert rotation.select(reports.thermometer(2)) == [0, 0, 0, 1, 1] + [0] * 25
    rotation.advance(reports.thermometer(28))
    # pointer 31 mod 30: element 2 takes comparator 1, element 1 takes comparator 30
    word = [1] + [0] * 28 + [1]
    assert rotation.select(word) == [1, 1] + [0] * 28


def test_reference_keeps_a_bubble_on_its_elements():
    rotation = reports.Rotation()
    rotation.advance(reports.thermometer(5))
    bubbled = [1, 1, 0, 1] + [0] * 26
    assert rotation.select(bubbled) == [0] * 5 + [1, 1, 0, 1] + [0] * 21


# bridge outputs

def table_for(words, supply=1.2, spoil=None):
    """A table as the bridges would write it for a correct logic, sampled at the reads."""
    rotation = reports.Rotation()
    time, columns, schedule = [], {}, []
    names = [f"s{e}" for e in range(1, ELEMENTS + 1)] + [f"sb{e}" for e in range(1, ELEMENTS + 1)]
    names += [f"code{b}" for b in range(5)]
    for name in names:
        columns[name] = []
    code = 0
    for cycle, word in enumerate(words):
        selected = rotation.select(word)
        start = cycle * 125e-9
        for offset in (75e-9, 100e-9, 125e-9 + 25e-9):
            time.append(start + offset)
            value = code if offset < 125e-9 else sum(word)
            for element in range(ELEMENTS):
                columns[f"s{element + 1}"].append(supply * selected[element])
                columns[f"sb{element + 1}"].append(supply * (1 - selected[element]))
            for bit in range(5):
                columns[f"code{bit}"].append(supply * ((value >> bit) & 1))
        code = sum(word)
        schedule.append((start + 75e-9, start + 100e-9, start + 150e-9))
        rotation.advance(word)
    if spoil:
        spoil(columns)
    table = {"time": np.array(time)}
    table.update({name: np.array(values) for name, values in columns.items()})
    return table, schedule


WORDS = [reports.thermometer(code) for code in (0, 30, 17, 13, 29, 1)]


def test_correct_outputs_pass_every_check():
    table, schedule = table_for(WORDS)
    checks, failures, _ = reports.check_cosim(table, WORDS, schedule, 1.2)
    assert (checks, failures) == (6 * len(WORDS), 0)


def test_lost_end_bit_fails():
    # S1 never reaching SPICE, as in the review's port-mapping finding
    def spoil(columns):
        columns["s1"] = [0.0] * len(columns["s1"])
    table, schedule = table_for(WORDS, spoil=spoil)
    _, failures, messages = reports.check_cosim(table, WORDS, schedule, 1.2)
    assert failures > 0 and messages[0].startswith("fail: S")


def test_half_supply_output_is_unknown_and_fails():
    def spoil(columns):
        columns["code0"] = [0.6] * len(columns["code0"])
    table, schedule = table_for(WORDS, spoil=spoil)
    _, failures, _ = reports.check_cosim(table, WORDS, schedule, 1.2)
    assert failures == len(WORDS)


def test_output_high_at_one_volt_fails_against_the_supply():
    table, schedule = table_for(WORDS, supply=1.0)
    _, failures, _ = reports.check_cosim(table, WORDS, schedule, 1.2)
    assert failures > 0


def test_read_off_the_sample_grid_fails():
    table, schedule = table_for(WORDS)
    schedule[2] = (schedule[2][0] + 1e-9,) + schedule[2][1:]
    with pytest.raises(reports.ReportError, match="no sample"):
        reports.check_cosim(table, WORDS, schedule, 1.2)


def test_table_is_read(tmp_path):
    path = tmp_path / "table.txt"
    path.write_text(" time s1 sb1\n 0.0 0.0 1.2\n 2.5e-08 1.2 0.0\n")
    table = reports.read_table(path)
    assert list(table) == ["time", "s1", "sb1"]
    assert table["sb1"][1] == 0.0


@pytest.mark.parametrize("text, message", [
    ("", "no header"),
    (" time s1\n", "no data"),
    (" time s1\n 0.0 1.2\n 2.5e-08 x\n", "unparsed"),
    (" time s1 sb1\n 0.0 1.2\n", "columns"),
    (" time s1\n 0.0 nan\n", "not finite"),
])
def test_garbled_table_fails(tmp_path, text, message):
    path = tmp_path / "table.txt"
    path.write_text(text)
    with pytest.raises(reports.ReportError, match=message):
        reports.read_table(path)


def test_missing_table_fails(tmp_path):
    with pytest.raises(reports.ReportError, match="cannot read"):
        reports.read_table(tmp_path / "absent.txt")


# flow metrics

def test_metric_is_read(tmp_path):
    path = tmp_path / "6_report.json"
    path.write_text('{"finish__timing__setup__ws": -0.25, "finish__timing__hold__ws": 0.288}')
    assert reports.metric(path, "finish__timing__setup__ws") == -0.25
    assert reports.metric(path, "finish__timing__hold__ws") == 0.288


@pytest.mark.parametrize("text, message", [
    ('{"finish__timing__hold__ws": 0.3', "cannot read"),
    ('{"finish__timing__hold__ws": 0.3}', "no finish__timing__setup__ws"),
    ('{"finish__timing__setup__ws": "N/A"}', "not a number"),
    ('{"finish__timing__setup__ws": true}', "not a number"),
])
def test_garbled_metrics_fail(tmp_path, text, message):
    path = tmp_path / "6_report.json"
    path.write_text(text)
    with pytest.raises(reports.ReportError, match=message):
        reports.metric(path, "finish__timing__setup__ws")


def test_missing_metrics_fail(tmp_path):
    with pytest.raises(reports.ReportError, match="cannot read"):
        reports.metric(tmp_path / "5_2_route.json", "detailedroute__route__drc_errors")
