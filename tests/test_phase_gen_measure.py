import pathlib

import numpy as np
import pytest

from phase_gen_measure import COLUMNS, MeasureError, figures, lead_time, main, read_table

CASES = pathlib.Path(__file__).resolve().parent / "cases"
VDD = 3.0
NS = 1e-9
EDGE = 0.2 * NS


def wave(time, start_high, edges):
    """Logic waveform with 0.2 ns ramps centred on the given edge times."""
    value = np.full_like(time, VDD if start_high else 0.0)
    level = start_high
    for moment in sorted(edges):
        level = not level
        ramp = np.clip((time - moment + EDGE / 2) / EDGE, 0.0, 1.0)
        value = np.where(time >= moment - EDGE / 2, VDD * ramp if level else VDD * (1 - ramp), value)
    return value


def event_edges(start, s_rises, delay, gap, overlap, strobe):
    """Phase edges of one event launched at `start`, s0 toggling 0.5 ns before the first phase."""
    first = start
    plate_rise = first + delay
    plate_fall = plate_rise + overlap
    strobe_begin = plate_fall + delay
    strobe_end = strobe_begin + strobe
    gate_on = first + gap
    if s_rises:
        return {"p3": [first], "p1": [plate_rise], "p2": [plate_fall], "p6": [strobe_begin, strobe_end],
                "p4": [gate_on], "s0": [first - 0.5 * NS]}
    return {"p4": [first], "p2": [plate_rise], "p1": [plate_fall], "p5": [strobe_begin, strobe_end],
            "p3": [gate_on], "s0": [first - 0.5 * NS]}


def bench_table(first, second, delay_rise=4 * NS, delay_fall=3 * NS, idle_current=(1e-6, 3e-6)):
    """Two events: s rising after the clock edge at 50 ns, s falling after the one at 100 ns."""
    time = np.arange(0.0, 250 * NS, 0.02 * NS)
    edges = {name: [] for name in ["p1", "p2", "p3", "p4", "p5", "p6", "s0"]}
    for event in (event_edges(50 * NS + first["launch"], True, **first["shape"]),
                  event_edges(100 * NS + second["launch"], False, **second["shape"])):
        for name, moments in event.items():
            edges[name].extend(moments)
    s0 = edges["s0"]
    table = {"time": time, "v(vdd_dut)": np.full_like(time, VDD), "v(en_hv)": np.full_like(time, VDD)}
    table["v(clk_hv)"] = wave(time, False, [50 * NS, 100 * NS, 150 * NS, 200 * NS])
    table["v(xdut.s0)"] = wave(time, False, s0)
    table["v(xdut.s1)"] = wave(time, False, [s0[0] + delay_rise, s0[1] + delay_fall])
    rest_high = {"p1": False, "p2": True, "p3": False, "p4": True, "p5": True, "p6": True}
    for name, high in rest_high.items():
        table[f"v({name})"] = wave(time, high, edges[name])
    low, high = idle_current
    table["vdut#branch"] = -np.where((time // (10 * NS)) % 2 == 0, low, high)
    return table


EARLY = {"launch": 8.5 * NS, "shape": {"delay": 4 * NS, "gap": 20 * NS, "overlap": 4 * NS, "strobe": 4 * NS}}
LATE = {"launch": 9.5 * NS, "shape": {"delay": 3 * NS, "gap": 15 * NS, "overlap": 3 * NS, "strobe": 2.5 * NS}}


def measure(table, rest=(240 * NS,)):
    return figures(table, 20 * NS, 240 * NS, list(rest), (160 * NS, 240 * NS))


@pytest.mark.parametrize("first, second", [(EARLY, LATE), (LATE, EARLY)])
def test_worst_of_two_events(first, second):
    result = measure(bench_table(first, second))
    assert result["launch_ns"] == pytest.approx(8.5, abs=0.02)
    assert result["launch_max_ns"] == pytest.approx(9.5, abs=0.02)
    assert result["event_ns"] == pytest.approx(20.0, abs=0.02)
    assert result["gate_gap_ns"] == pytest.approx(15.0, abs=0.02)
    assert result["plate_overlap_ns"] == pytest.approx(3.0, abs=0.02)
    assert result["strobe_ns"] == pytest.approx(2.5, abs=0.02)
    assert result["strobe_max_ns"] == pytest.approx(4.0, abs=0.02)
    assert result["events"] == 2
    assert result["rest_ok"] == 1


@pytest.mark.parametrize("rise, fall", [(4 * NS, 3 * NS), (3 * NS, 4 * NS)])
def test_delay_keeps_rise_and_fall_apart(rise, fall):
    result = measure(bench_table(EARLY, LATE, delay_rise=rise, delay_fall=fall))
    assert result["delay_rise_ns"] == pytest.approx(rise / NS, abs=0.01)
    assert result["delay_fall_ns"] == pytest.approx(fall / NS, abs=0.01)
    assert result["delay_ns"] == pytest.approx(3.5, abs=0.01)


def test_idle_current_is_the_mean_of_the_supply_current():
    result = measure(bench_table(EARLY, LATE, idle_current=(1e-6, 3e-6)))
    assert result["idd_ua"] == pytest.approx(2.0, abs=0.03)


def test_rest_rails_within_50_mv():
    table = bench_table(EARLY, LATE)
    late = table["time"] > 200 * NS
    table["v(p2)"] = np.where(late, VDD - 0.04, table["v(p2)"])
    assert measure(table)["rest_ok"] == 1
    table["v(p1)"] = np.where(late, 0.06, table["v(p1)"])
    assert measure(table)["rest_ok"] == 0


def test_rest_checked_at_every_time():
    table = bench_table(EARLY, LATE)
    assert measure(table, rest=(40 * NS, 240 * NS))["rest_ok"] == 1
    assert measure(table, rest=(60 * NS, 240 * NS))["rest_ok"] == 0


def test_lead_time_signs():
    time = np.arange(0.0, 40 * NS, 0.02 * NS)
    rising = wave(time, False, [10 * NS])
    assert lead_time(time, rising, wave(time, True, [13 * NS]), VDD / 2, 0, 40 * NS) == pytest.approx(3 * NS, abs=0.02 * NS)
    assert lead_time(time, rising, wave(time, True, [7 * NS]), VDD / 2, 0, 40 * NS) == pytest.approx(-3 * NS, abs=0.02 * NS)


def test_overlapping_gates_give_a_negative_gap():
    table = bench_table(EARLY, LATE)
    table["v(p4)"] = wave(table["time"], True, [57 * NS, 109.5 * NS])
    assert measure(table)["gate_gap_ns"] == pytest.approx(-1.5, abs=0.02)


def test_table_round_trip(tmp_path):
    table = bench_table(EARLY, LATE)
    names = ["time"] + COLUMNS
    rows = np.column_stack([table[name] for name in names])[::50]
    path = tmp_path / "phase_gen.txt"
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.10e}" for value in row) for row in rows) + "\n")
    read = read_table(path)
    assert set(read) == set(names)
    assert read["v(p3)"][0] == pytest.approx(0.0)
    assert read["v(p4)"][0] == pytest.approx(VDD)


def test_missing_table_fails(tmp_path):
    with pytest.raises(MeasureError):
        read_table(tmp_path / "phase_gen.txt")


def test_garbled_table_fails():
    with pytest.raises(MeasureError):
        read_table(CASES / "phase_gen_garbled.txt")


def test_short_row_fails():
    with pytest.raises(MeasureError):
        read_table(CASES / "phase_gen_short_row.txt")


def test_not_finite_value_fails():
    with pytest.raises(MeasureError):
        read_table(CASES / "phase_gen_nan.txt")


def test_missing_column_fails():
    table = bench_table(EARLY, LATE)
    del table["v(p5)"]
    with pytest.raises(MeasureError):
        measure(table)


def test_no_event_fails():
    table = bench_table(EARLY, LATE)
    table["v(xdut.s0)"] = np.zeros_like(table["time"])
    with pytest.raises(MeasureError):
        measure(table)


def test_main_fails_without_table(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(["--window", "0", "1e-6", "--rest", "1e-6", "--idle", "0", "1e-6"]) == 1
    assert "missing" in capsys.readouterr().err
