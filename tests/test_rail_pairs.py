import pathlib
import shutil

import numpy as np
import pytest

from measure import MeasureError
from netlist import transistors_of_files
from rail_pairs import largest_pair, main
from test_stress import write_raw

CASES = pathlib.Path(__file__).resolve().parent / "cases"
NAMES = ["time", "vpump", "gate", "vdd", "xrail.bias", "out"]
DECK = [CASES / "rail_pairs_run.sp", CASES / "rail_pairs_cells.spice"]


def run(gate=3.0, vpump=2.4, out=0.0):
    """Five steady rows with one excursion of the gate, vpump or the load's drain at row 2."""
    data = np.zeros((5, len(NAMES)))
    data[:, 0] = np.linspace(0, 4e-9, 5)
    data[:, 1] = 2.4
    data[:, 2] = 3.0
    data[:, 3] = 3.6
    data[:, 4] = 0.5
    data[2, 1] = vpump
    data[2, 2] = gate
    data[2, 5] = out
    return NAMES, data


def test_pairs_of_the_rail_only():
    devices = transistors_of_files(DECK)
    volts, device, pair, count = largest_pair(devices, [run(out=5.0)])
    assert volts == pytest.approx(3.0)
    assert (device, pair, count) == ("xrail.xmn", "ds", 2)


@pytest.mark.parametrize("order", [0, 1])
def test_worst_of_the_runs(order):
    runs = [run(gate=3.3), run(vpump=0.1)]
    if order:
        runs.reverse()
    volts, device, pair, _ = largest_pair(transistors_of_files(DECK), runs)
    assert volts == pytest.approx(3.5)
    assert (device, pair) == ("xrail.xm6", "ds")


def test_gate_above_its_steady_level():
    volts, device, pair, _ = largest_pair(transistors_of_files(DECK), [run(gate=3.3)])
    assert volts == pytest.approx(3.3)
    assert (device, pair) == ("xrail.xmn", "ds")


def test_missing_node_fails():
    names, data = run()
    names = names[:4] + ["other", "out"]
    with pytest.raises(MeasureError):
        largest_pair(transistors_of_files(DECK), [(names, data)])


def test_scale_other_than_time_fails():
    names, data = run()
    with pytest.raises(MeasureError):
        largest_pair(transistors_of_files(DECK), [(["frequency"] + names[1:], data)])


def test_deck_without_rail_fails():
    devices = [device for device in transistors_of_files(DECK) if not device[0].startswith("xrail.")]
    with pytest.raises(MeasureError):
        largest_pair(devices, [run()])


def test_no_run_fails():
    with pytest.raises(MeasureError):
        largest_pair(transistors_of_files(DECK), [])


def folder_with(tmp_path, runs):
    shutil.copy(CASES / "rail_pairs_run.sp", tmp_path / "run.sp")
    shutil.copy(CASES / "rail_pairs_cells.spice", tmp_path / "cells.spice")
    for name, (names, data) in runs.items():
        write_raw(tmp_path / name, names, data)
    return tmp_path


def test_main_reads_every_run(tmp_path, monkeypatch, capsys):
    folder = folder_with(tmp_path, {"a.raw": run(gate=3.3), "b.raw": run(vpump=0.1)})
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    assert main(["--raw", "a.raw", "b.raw"]) == 0
    text = capsys.readouterr().out
    assert "vpair_max_v = 3.5000" in text
    assert "largest pair ds of xrail.xm6" in text
    assert "transistors = 2" in text


def test_main_fails_without_raw(tmp_path, monkeypatch, capsys):
    folder = folder_with(tmp_path, {"a.raw": run()})
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    assert main(["--raw", "a.raw", "b.raw"]) == 1
    assert "b.raw" in capsys.readouterr().err


def test_main_fails_on_garbled_raw(tmp_path, monkeypatch, capsys):
    folder = folder_with(tmp_path, {})
    (folder / "rail_0.raw").write_text("Title: x\nVariables:\n0 time time\nValues:\n0 0\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    assert main(["--raw", "rail_0.raw"]) == 1
    assert "rail_pairs" in capsys.readouterr().err
