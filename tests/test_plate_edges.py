import pathlib
import shutil

import numpy as np
import pytest

from measure import MeasureError
from plate_edges import main, transitions

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def figures(capsys, folder, monkeypatch, *argv):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    code = main(["--table", "plate_edges.txt", *argv])
    printed = {}
    for line in capsys.readouterr().out.splitlines():
        name, _, value = line.partition(" = ")
        printed[name] = float(value)
    return code, printed


# ramps of 5 and 10 ns on bp_a, 7.5 and 12.5 ns on bp_b, 2.5 and 1.5 ns on g3, 2.5 ns on g4
def test_known_edges(capsys, monkeypatch):
    code, printed = figures(capsys, CASES, monkeypatch)
    assert code == 0
    expected = {"bp_a_rise_ns": 4.0, "bp_a_fall_ns": 8.0, "bp_b_rise_ns": 6.0, "bp_b_fall_ns": 10.0,
                "g3_rise_ns": 2.0, "g3_fall_ns": 1.2, "g4_rise_ns": 2.0, "g4_fall_ns": 2.0,
                "plate_rise_ns": 6.0, "plate_fall_ns": 10.0, "boost_rise_ns": 2.0}
    for name, value in expected.items():
        assert printed[name] == pytest.approx(value, rel=1e-3), name


# bp_b's first rise comes before the settling time and is not counted
def test_settling_time_skips_early_edges(capsys, monkeypatch):
    code, printed = figures(capsys, CASES, monkeypatch, "--after", "5e-9")
    assert code == 0
    assert printed["bp_b_rise_ns"] == pytest.approx(6.0, rel=1e-3)
    code, _ = figures(capsys, CASES, monkeypatch, "--after", "190e-9")
    assert code == 1


def test_missing_table_fails(capsys, monkeypatch, tmp_path):
    code, printed = figures(capsys, tmp_path, monkeypatch)
    assert code == 1 and not printed


def test_missing_column_fails(capsys, monkeypatch, tmp_path):
    lines = (CASES / "plate_edges.txt").read_text().splitlines()
    kept = [" ".join(line.split()[:-1]) for line in lines]
    (tmp_path / "plate_edges.txt").write_text("\n".join(kept) + "\n")
    code, printed = figures(capsys, tmp_path, monkeypatch)
    assert code == 1 and not printed


def test_garbled_table_fails(capsys, monkeypatch, tmp_path):
    shutil.copy(CASES / "plate_edges.txt", tmp_path / "plate_edges.txt")
    with (tmp_path / "plate_edges.txt").open("a") as table:
        table.write(" 2.01e-07 nan? 0 0 0\n")
    code, printed = figures(capsys, tmp_path, monkeypatch)
    assert code == 1 and not printed


def test_edge_that_turns_back_fails():
    time = np.arange(0, 40e-9, 0.5e-9)
    wave = np.interp(time, [0, 10e-9, 12e-9, 14e-9, 20e-9, 25e-9, 30e-9, 1],
                     [0, 0, 1.5, 0, 0, 2.5, 2.5, 2.5])
    with pytest.raises(MeasureError):
        transitions(time, wave, 2.5, 0.0)
