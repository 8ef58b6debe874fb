import numpy as np
import pytest

from measure import MeasureError
from settled_state import ic_lines, main, quiet_moment, state_nodes

CLOCK = 100e-9


def test_state_nodes_keep_pump_and_rail_nets_only():
    names = ["time", "vout", "vdd", "xdut.vmid", "xdut.vpump", "xdut.vfb", "xdut.xpump.xstage1.ta",
             "xdut.xpump.bp_a", "xdut.xrail.gate", "xdut.xpump.xstage1.xmoa.di", "xdut.xcmp.outp",
             "xdut.xgen.p1", "i(vdd_src)"]
    assert state_nodes(names) == ["vout", "xdut.vmid", "xdut.vpump", "xdut.xpump.xstage1.ta",
                                  "xdut.xpump.bp_a", "xdut.xrail.gate"]


def plates(launch_a, launch_b, end=3e-6):
    time = np.arange(0.0, end, 1e-9)
    plate_a = np.zeros_like(time)
    plate_b = np.zeros_like(time)
    for launches, plate in ((launch_a, plate_a), (launch_b, plate_b)):
        for start in launches:
            plate[(time >= start) & (time < start + 60e-9)] = 2.7
    return time, plate_a, plate_b


def test_quiet_moment_follows_a_cycle_that_left_plate_b_high():
    # cycles end at 0.6 us (plate b), 1.1 us (plate b) and 1.7 us (plate a)
    time, plate_a, plate_b = plates([0.5e-6, 1.0e-6, 1.7e-6], [0.6e-6, 1.1e-6, 2.0e-6])
    assert quiet_moment(time, plate_a, plate_b, 0.8e-6, 80e-9) == pytest.approx(1.18e-6, abs=1e-9)
    assert quiet_moment(time, plate_b, plate_a, 0.8e-6, 80e-9) == pytest.approx(1.78e-6, abs=1e-9)


def test_quiet_moment_skips_an_event_inside_a_cycle():
    # 1.0 and 1.1 us are one cycle; the quiet time after 1.0 us is shorter than the settling time
    time, plate_a, plate_b = plates([1.1e-6, 1.9e-6], [1.0e-6, 1.2e-6])
    assert quiet_moment(time, plate_a, plate_b, 0.8e-6, 80e-9) == pytest.approx(1.28e-6, abs=1e-9)


def test_quiet_moment_refuses_a_run_without_one():
    time, plate_a, plate_b = plates([0.5e-6], [0.6e-6])
    with pytest.raises(MeasureError):
        quiet_moment(time, plate_a, plate_b, 0.8e-6, 80e-9)


def test_ic_lines_read_the_moment_asked():
    time = np.array([0.0, 1e-6, 2e-6])
    lines = ic_lines(time, {"vout": np.array([5.0, 6.0, 7.0])}, ["vout"], 1.5e-6)
    assert lines == [".ic v(vout)=6.5000"]


def test_missing_raw_file_fails(tmp_path, capsys):
    assert main([str(tmp_path / "none.raw")]) == 1
    assert "settled state failed" in capsys.readouterr().err
