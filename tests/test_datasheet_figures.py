import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import datasheet_figures as figures  # noqa: E402


def test_phases_of_the_loop_bench():
    phases = figures.loop_phases(ROOT / "benches" / "loop.sp")
    expected = {"p1": (0, 55.15), "p1d": (0, 57.15), "p2": (68, 121.15), "p2d": (70, 123.15), "pl": (58, 124.85)}
    for name, (rise, fall) in expected.items():
        assert phases[name][0] * 1e9 == pytest.approx(rise, abs=0.01)
        assert phases[name][1] * 1e9 == pytest.approx(fall, abs=0.01)
        assert phases[name][2] == pytest.approx(125e-9)


def test_missing_pulse_source_fails(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("a deck\n.param period=125n edge=0.3n\nVp1 p1 0 pulse(0 1.2 0 {edge} {edge} 55n {period})\n")
    with pytest.raises(figures.FigureError, match="no pulse source Vp1d"):
        figures.loop_phases(deck)


def test_run_without_label_fails(tmp_path):
    with pytest.raises(figures.FigureError, match="run.txt is missing"):
        figures.run_label(tmp_path)


def test_params_of_an_unfinished_bench_fail(tmp_path):
    folder = tmp_path / "spec" / "model" / "typ"
    folder.mkdir(parents=True)
    (folder / "params.json").write_text(json.dumps({"a_fit": 0.494, "b": 1.99}))
    with pytest.raises(figures.FigureError, match="lacks leak1"):
        figures.model_parameters(tmp_path)


def test_garbled_params_fail(tmp_path):
    folder = tmp_path / "spec" / "model" / "typ"
    folder.mkdir(parents=True)
    (folder / "params.json").write_text('{"a_fit": 0.49')
    with pytest.raises(figures.FigureError, match="params.json"):
        figures.model_parameters(tmp_path)


def test_trim_record_needs_word_zero(tmp_path):
    folder = tmp_path / "spec" / "int1_trim" / "typ"
    folder.mkdir(parents=True)
    (folder / "trim_words.csv").write_text("word,gain_error_pct\n-2,-0.196\n-3,0.31\n")
    with pytest.raises(figures.FigureError, match="needs word 0"):
        figures.trim_fits(tmp_path)


def test_trim_record_is_read(tmp_path):
    folder = tmp_path / "spec" / "int1_trim" / "typ"
    folder.mkdir(parents=True)
    (folder / "trim_words.csv").write_text("word,gain_error_pct\n0,-1.206\n-2,-0.196\n")
    _, fits = figures.trim_fits(tmp_path)
    assert fits == {0: -1.206, -2: -0.196}
