import shutil

import numpy as np
import pytest

import cell_stress
from measure import MeasureError
from test_stress import CASES, write_raw

NAMES = ["time", "in", "out", "vdd", "xdut.mid", "xother.mid"]


def run_folder(tmp_path, data):
    shutil.copy(CASES / "cell_stress_deck.sp", tmp_path / "run.sp")
    (tmp_path / "cells.spice").write_text("* cells are in the deck\n")
    write_raw(tmp_path / "run.raw", NAMES, data)
    return tmp_path


def waves():
    data = np.zeros((6, len(NAMES)))
    data[:, 0] = [0, 1e-9, 2e-9, 3e-9, 4e-9, 5e-9]
    data[:, 3] = 3.6
    data[:, 4] = 3.6
    return data


def run(tmp_path, monkeypatch, capsys, data, spans):
    monkeypatch.setenv("SIGNOFF_DIR", str(run_folder(tmp_path, data)))
    arguments = ["--raw", "run.raw"]
    for name, begin, end in spans:
        arguments += ["--span", name, str(begin), str(end)]
    code = cell_stress.main(arguments)
    figures = {}
    for line in capsys.readouterr().out.splitlines():
        fields = line.split(" = ")
        if len(fields) == 2:
            figures[fields[0]] = float(fields[1])
        elif line.startswith("span "):
            figures[line.split(":")[0]] = line.split()[-1]
    return code, figures


def test_spans_cover_their_times():
    time = np.linspace(0, 3e-6, 3001)
    rows = cell_stress.spans_of(time, [("near", 0, 1.2e-6), ("low", 1.8e-6, 3e-6)])
    assert rows["near"][0] == 0
    assert time[rows["near"][1] - 1] == pytest.approx(1.2e-6, abs=1.5e-9)
    assert time[rows["low"][0]] == pytest.approx(1.8e-6)
    assert rows["max"] == (0, 3001)


@pytest.mark.parametrize("span", [("late", 2e-6, 4e-6), ("backwards", 1e-6, 0.5e-6), ("empty", 1.0001e-6, 1.0002e-6)])
def test_spans_refuse_times_outside_or_without_points(span):
    time = np.linspace(0, 3e-6, 3001)
    with pytest.raises(MeasureError):
        cell_stress.spans_of(time, [span])


@pytest.mark.parametrize("early, late, span, device", [
    (3.9, 3.75, "early", "xdut.x1.xp"),
    (3.75, 3.9, "late", "xdut.x2.xp"),
])
def test_largest_pair_and_device_in_either_order(tmp_path, monkeypatch, capsys, early, late, span, device):
    data = waves()
    data[1, 1] = 3.6 - early
    data[4, 2] = 3.6 - late
    code, figures = run(tmp_path, monkeypatch, capsys, data, [("early", 0, 2e-9), ("late", 3e-9, 5e-9)])
    assert code == 0
    assert figures["vpair_early_v"] == pytest.approx(early, abs=1e-4)
    assert figures["vpair_late_v"] == pytest.approx(late, abs=1e-4)
    assert figures["vpair_max_v"] == pytest.approx(max(early, late), abs=1e-4)
    assert figures["span max"] == device
    assert figures[f"span {span}"] == device
    assert figures["transistors"] == 4


def test_other_instances_are_not_judged(tmp_path, monkeypatch, capsys):
    data = waves()
    data[:, 5] = -2.0
    code, figures = run(tmp_path, monkeypatch, capsys, data, [("all", 0, 5e-9)])
    assert code == 0
    assert figures["vpair_max_v"] == pytest.approx(3.6, abs=1e-4)
    assert figures["span max"].startswith("xdut.")


def test_missing_node_fails(tmp_path, monkeypatch, capsys):
    folder = run_folder(tmp_path, waves())
    write_raw(folder / "run.raw", NAMES[:-2], waves()[:, :-2])
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    assert cell_stress.main(["--raw", "run.raw", "--span", "all", "0", "5e-9"]) == 1


def test_missing_or_garbled_raw_fails(tmp_path, monkeypatch):
    folder = run_folder(tmp_path, waves())
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    (folder / "run.raw").write_text("Title: x\nValues:\n0 0\n")
    assert cell_stress.main(["--raw", "run.raw", "--span", "all", "0", "5e-9"]) == 1
    (folder / "run.raw").unlink()
    assert cell_stress.main(["--raw", "run.raw", "--span", "all", "0", "5e-9"]) == 1


def test_garbled_span_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(run_folder(tmp_path, waves())))
    assert cell_stress.main(["--raw", "run.raw", "--span", "all", "zero", "5e-9"]) == 1
