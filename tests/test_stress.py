import pathlib

import numpy as np
import pytest

import stress
from measure import MeasureError
from netlist import NetlistError, transistors, transistors_of_files
from rawfile import RawError, read

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def write_raw(path, names, data):
    header = ["Title: test", "Date: none", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {data.shape[0]}", "Variables:"]
    kinds = ["time"] + ["voltage"] * (len(names) - 1)
    header += [f"\t{index}\t{name}\t{kind}" for index, (name, kind) in enumerate(zip(names, kinds))]
    header.append("Binary:")
    path.write_bytes(("\n".join(header) + "\n").encode() + data.astype(np.float64).tobytes())


def test_flatten_maps_ports_and_ground():
    devices = transistors_of_files([CASES / "stress_deck.sp"])
    table = {path: (kind, nodes) for path, kind, nodes in devices}
    assert table["xdut.x1.xp"] == ("sg13_hv_pmos", {"d": "xdut.mid", "g": "in", "s": "vdd", "b": "vdd"})
    assert table["xdut.x2.xn"] == ("sg13_hv_nmos", {"d": "out", "g": "xdut.mid", "s": "0", "b": "0"})
    assert len(devices) == 4


def test_flatten_refuses_wrong_port_count():
    text = ".subckt cell a b\nxp a b a a sg13_hv_pmos\n.ends\nx1 n1 cell\n"
    with pytest.raises(NetlistError):
        transistors([text])


def test_flatten_refuses_deck_without_transistors():
    with pytest.raises(NetlistError):
        transistors(["r1 a 0 1k\n"])


def test_raw_round_trip(tmp_path):
    data = np.array([[0.0, 1.0], [1e-9, 2.0]])
    write_raw(tmp_path / "a.raw", ["time", "v(out)"], data)
    names, values = read(tmp_path / "a.raw")
    assert names == ["time", "out"]
    assert values[1, 1] == 2.0


def test_raw_refuses_short_and_garbled_files(tmp_path):
    data = np.array([[0.0, 1.0], [1e-9, 2.0]])
    write_raw(tmp_path / "a.raw", ["time", "out"], data)
    cut = tmp_path / "cut.raw"
    cut.write_bytes((tmp_path / "a.raw").read_bytes()[:-8])
    with pytest.raises(RawError):
        read(cut)
    text = tmp_path / "text.raw"
    text.write_text("Title: x\nValues:\n0 0\n")
    with pytest.raises(RawError):
        read(text)
    with pytest.raises(RawError):
        read(tmp_path / "none.raw")


def two_devices():
    return [("m1", "sg13_hv_pmos", {"d": "a", "g": "b", "s": "c", "b": "c"}),
            ("m2", "sg13_hv_nmos", {"d": "e", "g": "f", "s": "0", "b": "0"})]


@pytest.mark.parametrize("first, second, device, pair", [
    (3.0, 3.5, "m2", "dg"),
    (3.5, 3.0, "m1", "gs"),
])
def test_worst_pair_either_order(first, second, device, pair):
    names = ["time", "a", "b", "c", "e", "f"]
    data = np.zeros((4, 6))
    data[:, 0] = [0, 1, 2, 3]
    data[2, 2] = -first
    data[2, 3] = 0.0
    data[2, 1] = -1.0
    data[3, 4] = second
    data[3, 5] = 0.0
    worst = stress.worst_pairs(two_devices(), names, data, {"max": (0, 4)})
    volts, found, which = worst["max"]
    assert volts == pytest.approx(max(first, second))
    assert found == device
    if device == "m1":
        assert which == "gs"
    else:
        assert which in ("dg", "ds", "db")


def test_worst_pair_respects_spans():
    names = ["time", "a", "b", "c", "e", "f"]
    data = np.zeros((4, 6))
    data[:, 0] = [0, 1, 2, 3]
    data[0, 1] = 4.0
    data[3, 4] = 2.0
    worst = stress.worst_pairs(two_devices(), names, data, {"early": (0, 2), "late": (2, 4)})
    assert worst["early"][0] == pytest.approx(4.0)
    assert worst["late"][0] == pytest.approx(2.0)


def test_worst_pair_refuses_missing_node():
    names = ["time", "a", "b", "c", "e"]
    with pytest.raises(MeasureError):
        stress.worst_pairs(two_devices(), names, np.zeros((3, 5)), {"max": (0, 3)})


def test_startup_spans_follow_enable_and_handover():
    time = np.linspace(0, 12e-6, 12001)
    en_sync = (time > 1.2e-6).astype(float)
    ready = (time > 2.35e-6).astype(float)
    spans, handover = stress.startup_spans(time, ready, en_sync, 0.5, 1e-6)
    assert handover == pytest.approx(2.35e-6, abs=2e-9)
    assert time[spans["soft25"][0]] == pytest.approx(1.3e-6, abs=2e-9)
    assert time[spans["soft50"][0]] == pytest.approx(1.7e-6, abs=2e-9)
    assert time[spans["soft75"][0]] == pytest.approx(2.1e-6, abs=2e-9)
    assert time[spans["soft75"][1]] == pytest.approx(2.35e-6, abs=2e-9)
    assert spans["soft100"][1] <= spans["soft100"][0]
    assert spans["regulation"][1] == len(time)


def test_startup_spans_need_a_handover():
    time = np.linspace(0, 10e-6, 1001)
    with pytest.raises(MeasureError):
        stress.startup_spans(time, np.zeros_like(time), np.ones_like(time), 0.5, 1e-6)


def test_reenable_spans_in_order():
    time = np.linspace(0, 35e-6, 3501)
    spans = stress.reenable_spans(time, 0.5e-6, 1.5e-6, 32.5e-6)
    assert time[spans["off"][0]] == pytest.approx(1.5e-6, abs=1e-8)
    assert time[spans["reenable"][0]] == pytest.approx(32.5e-6, abs=1e-8)
    with pytest.raises(MeasureError):
        stress.reenable_spans(time, 0.5e-6, 32.5e-6, 1.5e-6)
