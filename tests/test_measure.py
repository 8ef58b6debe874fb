import numpy as np
import pytest

from measure import (MeasureError, check_reservoirs, cycle_starts, efficiency_pct, event_launches, largest_step,
                     mean, output_energy, read_table, ripple, rising_edges, stored_energy, whole_cycles)

CLOCK = 100e-9
VDD = 3.3
ILOAD = 10e-6
CLOAD = 100e-12


def pulse_train(events_per_cycle=2, clocks_per_cycle=3, cycles=14, charge=9e-12, quiescent=2e-6,
                ramp=10e-9, base=6.0):
    """Regulation cycles: events on the first clocks of each cycle, then idle clocks.

    Returns the waveforms and the exact efficiency from the segment areas.
    """
    step = ILOAD * clocks_per_cycle * CLOCK / (events_per_cycle * CLOAD)
    slope = -ILOAD / CLOAD
    corners_t, corners_v = [0.0], [base]
    launches = []
    for cycle in range(cycles):
        for event in range(events_per_cycle):
            start = (cycle * clocks_per_cycle + event) * CLOCK + 20e-9
            launches.append(start)
            corners_v.append(corners_v[-1] + slope * (start - corners_t[-1]))
            corners_t.append(start)
            corners_v.append(corners_v[-1] + step + slope * ramp)
            corners_t.append(start + ramp)
    end = cycles * clocks_per_cycle * CLOCK + 20e-9
    corners_v.append(corners_v[-1] + slope * (end - corners_t[-1]))
    corners_t.append(end)
    time = np.arange(0.0, end, 0.05e-9)
    vout = np.interp(time, corners_t, corners_v)
    idd = np.full_like(time, quiescent)
    plate_a = np.zeros_like(time)
    plate_b = np.zeros_like(time)
    for number, start in enumerate(launches):
        inside = (time >= start) & (time < start + 20e-9)
        idd[inside] += charge / 20e-9
        plate = plate_a if number % 2 == 0 else plate_b
        plate[(time >= start) & (time < start + CLOCK * 0.6)] = 2.4
    # exact efficiency of one steady cycle, from the segment areas of the second cycle
    first = clocks_per_cycle * CLOCK + 20e-9
    last = first + clocks_per_cycle * CLOCK
    area = 0.0
    for left in range(len(corners_t) - 1):
        a, b = corners_t[left], corners_t[left + 1]
        lo, hi = max(a, first), min(b, last)
        if hi <= lo:
            continue
        va = np.interp(lo, corners_t, corners_v)
        vb = np.interp(hi, corners_t, corners_v)
        area += 0.5 * (va + vb) * (hi - lo)
    e_out = ILOAD * area
    e_in = VDD * (events_per_cycle * charge + quiescent * (last - first))
    return time, vout, idd, plate_a, plate_b, 100.0 * e_out / e_in


def test_efficiency_whole_cycles_any_window_offset():
    time, vout, idd, plate_a, plate_b, exact = pulse_train()
    launches = event_launches(time, plate_a, plate_b, 1.0)
    starts = cycle_starts(launches, CLOCK)
    assert 25 < exact < 60
    for offset in np.linspace(0.3e-6, 0.6e-6, 13):
        first, last = whole_cycles(starts, offset, offset + 3.0e-6)
        value = efficiency_pct(time, vout, idd, VDD, ILOAD, CLOAD, first, last)
        assert abs(value - exact) <= 0.05


def test_efficiency_catches_factor_of_two():
    time, vout, idd, plate_a, plate_b, exact = pulse_train(charge=18e-12)
    starts = cycle_starts(event_launches(time, plate_a, plate_b, 1.0), CLOCK)
    first, last = whole_cycles(starts, 0.3e-6, 3.5e-6)
    value = efficiency_pct(time, vout, idd, VDD, ILOAD, CLOAD, first, last)
    assert abs(value - exact) <= 0.05
    _, _, _, _, _, half_charge = pulse_train(charge=9e-12)
    assert value < 0.6 * half_charge


def test_efficiency_refuses_supply_current_of_wrong_sign():
    time, vout, idd, plate_a, plate_b, _ = pulse_train()
    starts = cycle_starts(event_launches(time, plate_a, plate_b, 1.0), CLOCK)
    first, last = whole_cycles(starts, 0.3e-6, 3.5e-6)
    with pytest.raises(MeasureError):
        efficiency_pct(time, vout, -idd, VDD, ILOAD, CLOAD, first, last)


def test_cycle_starts_follow_idle_clocks():
    launches = np.array([0.0, 1.0, 3.0, 4.0, 5.0, 7.0, 9.0]) * CLOCK
    assert np.allclose(cycle_starts(launches, CLOCK), np.array([3.0, 7.0, 9.0]) * CLOCK)


def test_whole_cycles_needs_four_cycles():
    starts = np.arange(6) * 0.3e-6
    assert whole_cycles(starts, 0.0, 1.25e-6) == (0.0, starts[4])
    with pytest.raises(MeasureError, match="3 whole regulation cycles"):
        whole_cycles(starts, 0.0, 1.0e-6)
    with pytest.raises(MeasureError):
        whole_cycles(np.array([1e-6]), 0.0, 2e-6)


def test_stored_energy_of_a_rising_and_a_falling_capacitor():
    time = np.array([0.0, 1e-6])
    assert stored_energy(time, np.array([4.0, 4.1]), 10e-12, 0.0, 1e-6) == pytest.approx(4.05e-12)
    assert stored_energy(time, np.array([4.1, 4.0]), 10e-12, 0.0, 1e-6) == pytest.approx(-4.05e-12)


def test_reservoir_check_refuses_drift_either_way():
    time = np.linspace(0.0, 4e-6, 401)
    vout = np.full_like(time, 6.0)
    energy_out = output_energy(time, vout, ILOAD, CLOAD, 0.0, 4e-6)
    assert energy_out == pytest.approx(240e-12)
    # 12 pF at 4.3 V: 10 mV is 0.52 pJ, 0.2% of the output energy, 30 mV is 1.55 pJ, 0.65%
    for drift in (0.010, -0.010):
        check_reservoirs(time, {"mid": (4.3 + drift * time / 4e-6, 12e-12)}, energy_out, 0.0, 4e-6)
    for drift in (0.030, -0.030):
        with pytest.raises(MeasureError, match="reservoir mid"):
            check_reservoirs(time, {"mid": (4.3 + drift * time / 4e-6, 12e-12),
                                    "rail": (np.full_like(time, 2.7), 40e-12)}, energy_out, 0.0, 4e-6)
    with pytest.raises(MeasureError, match="reservoir rail"):
        check_reservoirs(time, {"mid": (np.full_like(time, 4.3), 12e-12),
                                "rail": (2.7 - 0.02 * time / 4e-6, 40e-12)}, energy_out, 0.0, 4e-6)


def test_reservoir_check_needs_output_energy():
    time = np.linspace(0.0, 1e-6, 11)
    with pytest.raises(MeasureError):
        check_reservoirs(time, {"mid": (np.full_like(time, 4.3), 12e-12)}, 0.0, 0.0, 1e-6)


def test_rising_edges_ignore_falling_ones():
    time = np.linspace(0, 10, 101)
    rising = np.where(time < 5, 0.0, 1.0)
    falling = 1.0 - rising
    assert np.allclose(rising_edges(time, rising, 0.5), [4.95])
    assert len(rising_edges(time, falling, 0.5)) == 0


def test_ripple_and_mean_of_known_triangle():
    time = np.linspace(0, 1e-6, 10001)
    wave = 6.0 + 0.075 * (2 * np.abs((time / 0.2e-6) % 1 - 0.5) * 2 - 1)
    assert ripple(time, wave, 0.0, 1e-6) == pytest.approx(0.150, abs=1e-4)
    assert mean(time, wave, 0.0, 1e-6) == pytest.approx(6.0, abs=1e-4)


def test_largest_step_picks_the_larger_in_either_order():
    time = np.linspace(0, 400e-9, 4001)
    for first, second in ((0.010, 0.030), (0.030, 0.010)):
        vout = 6.0 + first * (time > 100e-9) + second * (time > 300e-9)
        launches = np.array([95e-9, 295e-9])
        assert largest_step(time, vout, launches, 45e-9) == pytest.approx(0.030, abs=1e-6)


def test_read_table_round_trip(tmp_path):
    path = tmp_path / "ok.dat"
    path.write_text(" time out idd\n 0 6.0 1e-5\n 1e-9 6.1 2e-5\n")
    table = read_table(path, ["out", "idd"])
    assert table["out"][1] == pytest.approx(6.1)


@pytest.mark.parametrize("text, needed", [
    (" time out\n 0 6.0\n 1e-9 6.1\n", ["idd"]),
    (" time out idd\n 0 6.0 1e-5\n 1e-9 six 2e-5\n", ["out"]),
    (" time out idd\n 0 6.0 1e-5\n 1e-9 6.1\n", ["out"]),
    (" time out\n 1e-9 6.0\n 0 6.1\n", ["out"]),
    ("", ["out"]),
])
def test_read_table_refuses_bad_input(tmp_path, text, needed):
    path = tmp_path / "bad.dat"
    path.write_text(text)
    with pytest.raises(MeasureError):
        read_table(path, needed)


def test_read_table_refuses_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        read_table(tmp_path / "none.dat", ["out"])


def no_load_cycle(idle=30e-6, charge=9e-12, step=0.060, droop=12e3):
    """One event at 1 us on a drooping output, then 4 us of quiet."""
    time = np.linspace(0, 5e-6, 50001)
    vout = 6.0 - droop * time + step * np.clip((time - 1e-6) / 20e-9, 0, 1)
    idd = np.full_like(time, idle)
    idd[(time >= 1e-6) & (time < 1.02e-6)] += charge / 20e-9
    expected = idle + charge * droop / step
    return time, vout, idd, expected


@pytest.mark.parametrize("charge, step", [(9e-12, 0.060), (18e-12, 0.060), (9e-12, 0.120)])
def test_quiescent_current_of_a_rebuilt_cycle(charge, step):
    from measure import quiescent_current
    time, vout, idd, expected = no_load_cycle(charge=charge, step=step)
    current, found_step, found_droop = quiescent_current(time, vout, idd, 1e-6, 0.3e-6, 5e-6)
    assert current == pytest.approx(expected, rel=1e-3)
    assert found_step == pytest.approx(step, rel=1e-3)
    assert found_droop == pytest.approx(12e3, rel=1e-3)


def test_quiescent_current_refuses_a_rising_output():
    from measure import quiescent_current
    time, vout, idd, _ = no_load_cycle()
    with pytest.raises(MeasureError):
        quiescent_current(time, 12.0 - vout, idd, 1e-6, 0.3e-6, 5e-6)


def test_quiescent_current_needs_quiet_time():
    from measure import quiescent_current
    time, vout, idd, _ = no_load_cycle()
    with pytest.raises(MeasureError):
        quiescent_current(time, vout, idd, 1e-6, 0.3e-6, 1.5e-6)
