import pathlib

import pytest

import blocks

CASES = pathlib.Path(__file__).parent / "cases" / "blocks"


@pytest.fixture
def corner_header(tmp_path):
    library = CASES / "corner.lib"
    path = tmp_path / "header.spice"
    path.write_text((CASES / "header.spice").read_text().replace("LIBRARY", str(library)))
    return path, library


def test_header_unchanged_without_seed(corner_header):
    path, _ = corner_header
    assert blocks.header(path) == path.read_text()


def test_header_mismatch_twin_and_seed(corner_header):
    path, library = corner_header
    lines = blocks.header(path, seed=7).splitlines()
    assert f".lib {library} mos_ss_mismatch" in lines
    assert f".lib {library} dio_ss" in lines
    assert ".option seed=7 reltol=3e-4 method=gear" in lines


def test_header_temperature_and_supply(corner_header):
    path, _ = corner_header
    lines = blocks.header(path, temp=125, vdd=3.6).splitlines()
    assert ".temp 125" in lines and ".temp -40" not in lines
    assert ".param vdd=3.6" in lines
    assert ".param vdd_core=1.08" in lines


def test_header_without_models_fails(tmp_path):
    path = tmp_path / "header.spice"
    path.write_text(".temp 27\n")
    with pytest.raises(blocks.BlockError):
        blocks.header(path)


def test_figures_keeps_last_value():
    log = "ratio = 0.2\nnoise here\n offset_mv = -1.5e-1\nratio = 0.25\n"
    assert blocks.figures(log) == {"ratio": 0.25, "offset_mv": -0.15}


def test_garbled_figure_fails():
    with pytest.raises(blocks.BlockError):
        blocks.figures("offset_mv = 1.2.3\n")


def test_run_fails_on_error_and_missing_figure(tmp_path):
    good = "figure deck\nv1 a 0 1\nr1 a 0 1k\n.control\nop\necho \"level = 1.5\"\n.endc\n.end\n"
    assert blocks.run(good, tmp_path, "good", needed=["level"])["level"] == 1.5
    with pytest.raises(blocks.BlockError):
        blocks.run(good, tmp_path, "missing", needed=["other"])
    broken = good.replace("r1 a 0 1k", "x1 a 0 nocell")
    with pytest.raises(blocks.BlockError):
        blocks.run(broken, tmp_path, "broken")


def test_cosimulation_that_loaded_nothing_fails(tmp_path):
    deck = ("cosimulation deck\nv1 a 0 1\nr1 a 0 1k\n.control\nop\n"
            "echo \"Warning: mismatched XSPICE/co-simulator input counts: 3/0.\"\necho \"level = 1\"\n.endc\n.end\n")
    with pytest.raises(blocks.BlockError, match="mismatched"):
        blocks.run(deck, tmp_path, "cosim")
