import pathlib

import numpy as np
import pytest

import pump_blocks
from blocks import BlockError
from measure import MeasureError, read_table

CASES = pathlib.Path(__file__).parent / "cases" / "pump_blocks"
TABLES = CASES / "make_tables.py"

import importlib.util  # noqa: E402

_spec = importlib.util.spec_from_file_location("make_tables", TABLES)
known = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(known)


def pump_table():
    return read_table(CASES / "pump.dat", pump_blocks.PUMP_COLUMNS)


def clock_table():
    return read_table(CASES / "clock.dat", pump_blocks.CLOCK_COLUMNS)


def test_tables_match_their_generator():
    grid, columns = known.pump_table()
    table = pump_table()
    assert np.allclose(table["time"], grid)
    assert np.allclose(table["rail"], columns["rail"], rtol=1e-8, atol=0)


def test_pump_charges_per_event():
    table = pump_table()
    result = pump_blocks.pump_charges(table, pump_blocks.pump_windows())
    begin, end, *_ = pump_blocks.pump_windows()
    mid = np.interp(end, table["time"], table["mid"]) - np.interp(begin, table["time"], table["mid"])
    pump = np.interp(end, table["time"], table["pump"]) - np.interp(begin, table["time"], table["pump"])
    assert mid > 0 and pump > 0
    assert result["q_out"] == pytest.approx(known.Q_OUT, rel=1e-6)
    assert result["q_rail"] == pytest.approx(known.Q_RAIL - (40e-12 * pump + 2 * 12.2e-12 * mid) / 4, rel=1e-6)
    assert result["q_gen"] == pytest.approx(known.Q_GEN, rel=1e-6)
    assert result["q_shift"] == pytest.approx(known.Q_SHIFT, rel=1e-6)
    assert result["i_out_idle"] == pytest.approx(known.I_OUT, rel=1e-6)
    assert result["i_rail_idle"] == pytest.approx(known.I_RAIL, rel=1e-6)


def test_pump_charges_refuse_a_swapped_sign():
    table = pump_table()
    table["out"] = -table["out"]
    with pytest.raises(MeasureError, match="no charge"):
        pump_blocks.pump_charges(table, pump_blocks.pump_windows())


def test_pump_charges_refuse_a_missing_event():
    table = pump_table()
    begin, end, *_ = pump_blocks.pump_windows()
    # plate b never rises inside the window, so only two of the four events are seen
    inside = (table["time"] >= begin) & (table["time"] < end)
    table["plate_b"] = np.where(inside, 0.0, table["plate_b"])
    with pytest.raises(MeasureError, match="events between"):
        pump_blocks.pump_charges(table, pump_blocks.pump_windows())


def test_pump_charges_refuse_a_short_table():
    table = pump_table()
    keep = table["time"] < 1.0e-6
    short = {name: values[keep] for name, values in table.items()}
    with pytest.raises(MeasureError, match="covers"):
        pump_blocks.pump_charges(short, pump_blocks.pump_windows())


def test_clock_charges_per_clock():
    result = pump_blocks.clock_charges(clock_table(), pump_blocks.clock_windows())
    assert result["q_cmp_clock"] == pytest.approx(known.Q_CMP, rel=1e-6)
    assert result["q_shift_clock"] == pytest.approx(known.Q_CLOCK, rel=1e-6)
    assert result["i_cmp_static"] == pytest.approx(known.I_CMP, rel=1e-6)
    assert result["i_div"] == pytest.approx(known.I_DIV, rel=1e-6)


def test_clock_charges_refuse_a_stopped_clock():
    table = clock_table()
    table["clock"] = np.full_like(table["clock"], 3.3)
    with pytest.raises(MeasureError):
        pump_blocks.clock_charges(table, pump_blocks.clock_windows())


def test_clock_charges_refuse_a_swapped_divider_sign():
    table = clock_table()
    table["out"] = -table["out"]
    with pytest.raises(MeasureError, match="divider"):
        pump_blocks.clock_charges(table, pump_blocks.clock_windows())


def test_garbled_and_missing_tables_fail(tmp_path):
    garbled = tmp_path / "pump.dat"
    lines = (CASES / "pump.dat").read_text().splitlines()
    lines[20] = lines[20].replace("e", "x", 1)
    garbled.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="not numeric"):
        read_table(garbled, pump_blocks.PUMP_COLUMNS)
    with pytest.raises(MeasureError, match="no waveform table"):
        read_table(tmp_path / "none.dat", pump_blocks.PUMP_COLUMNS)
    with pytest.raises(MeasureError, match="no column"):
        read_table(CASES / "clock.dat", pump_blocks.PUMP_COLUMNS)


def test_state_conditions_rename_the_pump_and_rail():
    lines = pump_blocks.state_conditions((CASES / "state.spice").read_text()).splitlines()
    assert lines == [".ic v(vmid)=4.3351", ".ic v(vpump)=2.7520", ".ic v(xpump.bp_b)=2.7505",
                     ".ic v(xpump.xstage2.tb)=6.0377", ".ic v(xrail.gate)=2.5708"]


@pytest.mark.parametrize("text, message", [
    (".ic v(xdut.vpump)=2.75\n", "no vmid"),
    (".ic v(xdut.vmid)=4.3\n.ic v(xdut.vpump)=2.x\n", "unparsed"),
    (".ic v(xdut.vmid)=4.3\n.ic v(xdut.vpump)=2.7\nic v(xdut.xrail.gate)=2.5\n", "unparsed"),
    (".ic v(vmid)=4.3\n.ic v(xdut.vpump)=2.7\n", "outside"),
])
def test_state_conditions_refuse_bad_states(text, message):
    with pytest.raises(BlockError, match=message):
        pump_blocks.state_conditions(text)


@pytest.mark.parametrize("core, corner", [(1.08, "slow_cold"), (1.2, "tt"), (1.32, "fast_hot")])
def test_settled_state_follows_the_core_supply(core, corner):
    header = f"* corner\n.param vdd=3.3\n.param vdd_core={core}\n"
    assert pump_blocks.settled_state(header).name == f"{corner}.spice"


def test_header_without_core_supply_fails():
    with pytest.raises(BlockError, match="vdd_core"):
        pump_blocks.settled_state("* corner\n.param vdd=3.3\n")


def test_toggle_source_flips_each_event():
    text = pump_blocks.toggle_source([100e-9, 200e-9], 1.2)
    assert text == "0 0 100.000n 0 100.500n 1.2 200.000n 1.2 200.500n 0"
