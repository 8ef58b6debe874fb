import pathlib

import numpy as np
import pytest

from measure import MeasureError
from netlist import transistors_of_files
from phase_gen_measure import figures, largest_pair, lead_time, main
from rawfile import read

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


def event_edges(first, s_rises, delay, gap, overlap, strobe):
    """Phase edges of one event whose first phase moves at `first`, s0 changing 0.5 ns before."""
    plate_rise = first + delay
    plate_fall = plate_rise + overlap
    strobe_begin = plate_fall + delay
    strobe_end = strobe_begin + strobe
    gate_on = first + gap
    if s_rises:
        return {"p3": [first], "p1": [plate_rise], "p2": [plate_fall], "p6": [strobe_begin, strobe_end],
                "p4": [gate_on], "xdut.s0": [first - 0.5 * NS]}
    return {"p4": [first], "p2": [plate_rise], "p1": [plate_fall], "p5": [strobe_begin, strobe_end],
            "p3": [gate_on], "xdut.s0": [first - 0.5 * NS]}


def bench_table(first, second, delay_rise=4 * NS, delay_fall=3 * NS, idle_current=(1e-9, 3e-9),
                event_charge=0.0, stray=()):
    """toggle0 changes at 52 ns and toggle1 at 104 ns, each launching one event."""
    time = np.arange(0.0, 250 * NS, 0.02 * NS)
    toggles = (52 * NS, 104 * NS)
    edges = {name: [] for name in ["p1", "p2", "p3", "p4", "p5", "p6", "xdut.s0"]}
    for toggle, event, rises in zip(toggles, (first, second), (True, False)):
        for name, moments in event_edges(toggle + event["launch"], rises, **event["shape"]).items():
            edges[name].extend(moments)
    edges["xdut.s0"].extend(stray)
    s0 = edges["xdut.s0"]
    table = {"time": time, "vdd_dut": np.full_like(time, VDD), "en_hv": np.full_like(time, VDD)}
    table["toggle0_hv"] = wave(time, False, [toggles[0]])
    table["toggle1_hv"] = wave(time, False, [toggles[1]])
    table["xdut.s0"] = wave(time, False, s0)
    table["xdut.s1"] = wave(time, False, [s0[0] + delay_rise, s0[1] + delay_fall])
    rest_high = {"p1": False, "p2": True, "p3": False, "p4": True, "p5": True, "p6": True}
    for name, high in rest_high.items():
        table[name] = wave(time, high, edges[name])
    low, high = idle_current
    current = np.where((time // (10 * NS)) % 2 == 0, low, high)
    for toggle in toggles:
        pulse = (time >= toggle) & (time < toggle + 10 * NS)
        current = current + np.where(pulse, event_charge / (10 * NS), 0.0)
    table["i(vdut)"] = -current
    return table


EARLY = {"launch": 0.8 * NS, "shape": {"delay": 4 * NS, "gap": 20 * NS, "overlap": 4 * NS, "strobe": 4 * NS}}
LATE = {"launch": 1.5 * NS, "shape": {"delay": 3 * NS, "gap": 15 * NS, "overlap": 3 * NS, "strobe": 2.5 * NS}}


def measure(table, rest=(240 * NS,)):
    return figures(table, 20 * NS, 160 * NS, list(rest), (170 * NS, 250 * NS), (170 * NS, 250 * NS))


@pytest.mark.parametrize("first, second", [(EARLY, LATE), (LATE, EARLY)])
def test_worst_of_two_events(first, second):
    result = measure(bench_table(first, second))
    assert result["launch_ns"] == pytest.approx(0.8, abs=0.02)
    assert result["launch_max_ns"] == pytest.approx(1.5, abs=0.02)
    assert result["event_ns"] == pytest.approx(20.0, abs=0.02)
    assert result["gate_gap_ns"] == pytest.approx(15.0, abs=0.02)
    assert result["plate_overlap_ns"] == pytest.approx(3.0, abs=0.02)
    assert result["strobe_ns"] == pytest.approx(2.5, abs=0.02)
    assert result["strobe_max_ns"] == pytest.approx(4.0, abs=0.02)
    assert result["events"] == 2
    assert result["rest_ok"] == 1
    assert result["quiet_edges"] == 0


@pytest.mark.parametrize("rise, fall", [(4 * NS, 3 * NS), (3 * NS, 4 * NS)])
def test_delay_keeps_rise_and_fall_apart(rise, fall):
    result = measure(bench_table(EARLY, LATE, delay_rise=rise, delay_fall=fall))
    assert result["delay_rise_ns"] == pytest.approx(rise / NS, abs=0.01)
    assert result["delay_fall_ns"] == pytest.approx(fall / NS, abs=0.01)
    assert result["delay_ns"] == pytest.approx(3.5, abs=0.01)


def test_idle_current_is_the_mean_of_the_supply_current():
    result = measure(bench_table(EARLY, LATE, idle_current=(1e-9, 3e-9)))
    assert result["idd_ua"] == pytest.approx(2e-3, rel=0.02)


def test_charge_per_event_leaves_out_the_idle_current():
    result = measure(bench_table(EARLY, LATE, idle_current=(2e-6, 2e-6), event_charge=1e-12))
    assert result["charge_pc"] == pytest.approx(1.0, abs=0.01)
    assert result["idd_ua"] == pytest.approx(2.0, abs=0.01)


def test_disabled_edges_are_counted():
    result = measure(bench_table(EARLY, LATE, stray=(200 * NS, 230 * NS)))
    assert result["quiet_edges"] == 2


def test_rest_rails_within_50_mv():
    table = bench_table(EARLY, LATE)
    late = table["time"] > 200 * NS
    table["p2"] = np.where(late, VDD - 0.04, table["p2"])
    assert measure(table)["rest_ok"] == 1
    table["p1"] = np.where(late, 0.06, table["p1"])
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
    table["p4"] = wave(table["time"], True, [72.8 * NS, 122 * NS])
    assert measure(table)["gate_gap_ns"] == pytest.approx(-1.5, abs=0.02)


def test_missing_signal_fails():
    table = bench_table(EARLY, LATE)
    del table["p5"]
    with pytest.raises(MeasureError):
        measure(table)


def test_no_event_fails():
    table = bench_table(EARLY, LATE)
    table["xdut.s0"] = np.zeros_like(table["time"])
    with pytest.raises(MeasureError):
        measure(table)


def pair_run(in_peak, out_dip, load_drain):
    """Raw-like names and rows for the case deck: in peaks at row 6 and out dips at row 8."""
    names = ["time", "in", "out", "vdd", "xdut.mid", "far", "load"]
    time = np.linspace(0, 10 * NS, 11)
    data = np.zeros((11, len(names)))
    data[:, 0] = time
    data[:, 3] = 3.6
    data[:, 5] = load_drain
    data[6, 1] = in_peak
    data[6, 4] = 0.3
    data[8, 2] = out_dip
    return names, data


@pytest.mark.parametrize("in_peak, out_dip, volts, device, pair", [
    (3.85, -0.2, 3.85, "xdut.x1.xn", "gs"),
    (3.75, -0.3, 3.9, "xdut.x2.xp", "ds"),
])
def test_largest_pair_of_the_generator(in_peak, out_dip, volts, device, pair):
    devices = transistors_of_files([CASES / "phase_gen_deck.sp"])
    names, data = pair_run(in_peak, out_dip, load_drain=-5.0)
    found, path, terminals, count = largest_pair(devices, names, data, 0.0)
    assert found == pytest.approx(volts, abs=1e-9)
    assert path == device
    assert terminals == pair
    assert count == 4


def test_largest_pair_starts_at_settle():
    devices = transistors_of_files([CASES / "phase_gen_deck.sp"])
    names, data = pair_run(4.1, 0.0, load_drain=0.0)
    assert largest_pair(devices, names, data, 0.0)[0] == pytest.approx(4.1)
    assert largest_pair(devices, names, data, 7 * NS)[0] == pytest.approx(3.6)


def test_largest_pair_needs_every_terminal():
    devices = transistors_of_files([CASES / "phase_gen_deck.sp"])
    names, data = pair_run(3.6, 0.0, load_drain=0.0)
    with pytest.raises(MeasureError):
        largest_pair(devices, names[:4] + ["other"] + names[5:], data, 0.0)


def test_main_fails_without_raw(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(["--window", "0", "1e-6", "--rest", "1e-6", "--idle", "0", "1e-6",
                 "--quiet", "0", "1e-6", "--settle", "0"]) == 1
    assert "phase_gen.raw" in capsys.readouterr().err


def test_main_fails_on_garbled_raw(tmp_path, monkeypatch, capsys):
    (tmp_path / "phase_gen.raw").write_text("Title: x\nVariables:\n0 time time\nValues:\n0 0\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(["--window", "0", "1e-6", "--rest", "1e-6", "--idle", "0", "1e-6",
                 "--quiet", "0", "1e-6", "--settle", "0"]) == 1
    assert "phase_gen_measure" in capsys.readouterr().err
