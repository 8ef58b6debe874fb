import pathlib

import pytest

import model_agreement
from blocks import BlockError

CASES = pathlib.Path(__file__).parent / "cases" / "model_agreement"


def test_expand_writes_includes_in_place():
    text = model_agreement.expand((CASES / "deck.sp").read_text(), root=CASES)
    lines = text.splitlines()
    assert lines[0] == "deck with an include of the project"
    assert ".subckt leaf a b" in lines and "x1 a b leaf" in lines
    assert lines.index(".subckt leaf a b") < lines.index("x1 a b leaf")
    assert f'sim_args=["{CASES}/build/ctrl"]' in text
    assert "$ROOT" not in text and ".include" not in text


def test_expand_fails_on_a_missing_include(tmp_path):
    with pytest.raises(BlockError, match="no file"):
        model_agreement.expand(".include $ROOT/spice/none.spice\n", root=tmp_path)


def test_regulation_deck_keeps_the_bench_deck_under_the_header(tmp_path):
    deck = model_agreement.regulation_deck("* tt\n.param vdd=3.3\n.param vdd_core=1.2\n", "/cells.spice",
                                           tmp_path)
    lines = deck.splitlines()
    assert lines[0].startswith("whole circuit in regulation")
    assert lines[1:4] == ["* tt", ".param vdd=3.3", ".param vdd_core=1.2"]
    assert lines[4] == ".include /cells.spice"
    assert any(line.startswith("bload vout 0") for line in lines)
    assert "$ROOT" not in deck


def test_cosimulation_linked_under_a_lower_case_name(tmp_path):
    target = tmp_path / "Upper" / "ctrl"
    target.parent.mkdir()
    target.write_text("vvp\n")
    folder = tmp_path / "run"
    deck = model_agreement.link_cosimulation(f'.model ctrl d_cosim simulation="ivlng" sim_args=["{target}"]\n', folder)
    name = deck.split('sim_args=["./')[1].split('"')[0]
    assert name == name.lower() and str(target) not in deck
    assert (folder / name).resolve() == target.resolve()


def test_missing_cosimulation_file_fails(tmp_path):
    with pytest.raises(BlockError, match="no co-simulation file"):
        model_agreement.link_cosimulation('sim_args=["/none/ctrl"]\n', tmp_path)
