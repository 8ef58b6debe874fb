import numpy as np
import pytest

from model import power

F_CLOCK = 10e6


def parameters(**changes):
    """A pump at 3.3 V with a 6.0 V output, 6.4 pC an event and 25 kOhm, and every loss present."""
    base = {
        "v_dd": 3.3, "f_clock": F_CLOCK, "v_reg": 6.0, "v_low": 5.6,
        "q_event": 6.4e-12, "q_event_low": 8.0e-12, "v_pump": 2.8,
        "q_rail_event": 3 * 6.4e-12 + 2.7e-12, "q_gen_event": 1.4e-12, "q_toggle_event": 0.1e-12,
        "q_cmp_clock": 0.4e-12, "q_shift_clock": 0.18e-12,
        "i_rail_static": 6.7e-6, "i_gen_static": 1e-9, "i_toggle_static": 0.3e-9,
        "i_cmp_static": 3.1e-6, "i_shift_static": 0.3e-9, "i_div": 1.2e-6, "i_leak": 0.13e-6, "i_bias": 1e-6,
    }
    base.update(changes)
    return power.complete(base)


def lossless(**changes):
    zero = {name: 0.0 for name in ("q_gen_event", "q_toggle_event", "q_cmp_clock", "q_shift_clock",
                                   "i_rail_static", "i_gen_static", "i_toggle_static", "i_cmp_static",
                                   "i_shift_static", "i_div", "i_leak", "i_bias")}
    zero["q_rail_event"] = 3 * 6.4e-12
    zero.update(changes)
    return parameters(**zero)


@pytest.mark.parametrize("load", [1e-6, 10e-6, 40e-6])
def test_ideal_pump_gives_vout_over_three_vdd(load):
    point = power.operating_point(lossless(), load)
    assert point["eta"] == pytest.approx(6.0 / (3 * 3.3), rel=1e-9)
    assert point["i_dd"] == pytest.approx(3 * load, rel=1e-9)


def test_ideal_pump_at_another_supply():
    point = power.operating_point(lossless(v_dd=3.6), 10e-6)
    assert point["eta"] == pytest.approx(6.0 / (3 * 3.6), rel=1e-9)


def test_zero_load_gives_zero_efficiency():
    assert power.operating_point(parameters(), 0.0)["eta"] == 0.0


def test_supply_current_adds_each_term():
    p = parameters()
    point = power.operating_point(p, 10e-6)
    i_out = 10e-6 + 1.2e-6 + 0.13e-6
    events = i_out / 6.4e-12
    overhead = 2.7e-12 + 1.4e-12 + 0.1e-12
    fixed = 1e-6 + 6.7e-6 + 1e-9 + 0.3e-9 + 3.1e-6 + 0.3e-9 + F_CLOCK * (0.4e-12 + 0.18e-12)
    assert point["f_event"] == pytest.approx(events, rel=1e-9)
    assert point["i_dd"] == pytest.approx(3 * i_out + events * overhead + fixed, rel=1e-9)
    assert point["eta"] == pytest.approx(6.0 * 10e-6 / (3.3 * point["i_dd"]), rel=1e-9)


def test_two_factor_form_matches_the_supply_current():
    p = parameters()
    fixed = power.static_current(1e-6, 6.7e-6, 1e-9, 0.3e-9, 3.1e-6, 0.3e-9) + power.clock_current(
        F_CLOCK, 0.4e-12, 0.18e-12)
    overhead = power.event_overhead(p["q_plate"], 1.4e-12, 0.1e-12)
    for load in (2e-6, 10e-6, 30e-6):
        form = power.efficiency_form(load, 6.0, 3.3, 1.2e-6 + 0.13e-6, 6.4e-12, overhead, fixed)
        assert form == pytest.approx(power.operating_point(p, load)["eta"], rel=1e-9)


def test_output_resistance_and_open_circuit_from_two_points():
    r_out = power.output_resistance(6.0, 6.4e-12, 5.6, 8.0e-12, F_CLOCK)
    assert r_out == pytest.approx(0.4 / (1.6e-12 * F_CLOCK), rel=1e-12)
    assert power.open_circuit_voltage(6.0, 6.4e-12, r_out, F_CLOCK) == pytest.approx(7.6, rel=1e-12)
    assert power.event_charge(5.6, 7.6, r_out, F_CLOCK) == pytest.approx(8.0e-12, rel=1e-12)


@pytest.mark.parametrize("high, q_high, low, q_low", [(5.6, 8.0e-12, 6.0, 6.4e-12), (6.0, 8.0e-12, 5.6, 6.4e-12)])
def test_output_resistance_refuses_swapped_points(high, q_high, low, q_low):
    with pytest.raises(ValueError):
        power.output_resistance(high, q_high, low, q_low, F_CLOCK)


def test_output_falls_above_one_event_a_clock():
    p = parameters()
    i_base = 1.2e-6 + 0.13e-6
    saturation = p["i_saturation"]
    assert saturation == pytest.approx(6.4e-12 * F_CLOCK - i_base, rel=1e-9)
    assert power.operating_point(p, 0.99 * saturation)["v_out"] == 6.0
    for load in (70e-6, 90e-6):
        point = power.operating_point(p, load)
        assert point["f_event"] == F_CLOCK
        assert point["v_out"] == pytest.approx(p["v_open"] - (load + i_base) * p["r_out"], rel=1e-9)
        assert point["v_out"] < 6.0
    # continuous at the knee
    assert power.operating_point(p, 1.0001 * saturation)["v_out"] == pytest.approx(6.0, abs=2e-3)


@pytest.mark.parametrize("q_event, q_low", [(6.4e-12, 8.0e-12), (1.5e-12, 3.0e-12)])
def test_peak_efficiency_where_the_closed_form_says(q_event, q_low):
    p = parameters(q_event=q_event, q_event_low=q_low, q_rail_event=3 * q_event + 2.7e-12)
    loads = np.linspace(0.05e-6, 150e-6, 30001)
    eta, _ = power.efficiency_curve(p, loads)
    fixed = power.static_current(1e-6, 6.7e-6, 1e-9, 0.3e-9, 3.1e-6, 0.3e-9) + power.clock_current(
        F_CLOCK, 0.4e-12, 0.18e-12)
    overhead = power.event_overhead(p["q_plate"], 1.4e-12, 0.1e-12)
    peak = power.peak_load(p["v_open"], p["r_out"], 1.2e-6 + 0.13e-6, fixed, F_CLOCK, overhead, q_event)
    assert loads[np.argmax(eta)] == pytest.approx(peak, abs=0.02e-6)


def test_peak_inside_the_falling_branch():
    # a small event charge puts the knee low, so the maximum of equation 5.29 lies above it
    p = parameters(q_event=1.5e-12, q_event_low=3.0e-12, q_rail_event=3 * 1.5e-12 + 2.7e-12)
    assert p["i_saturation"] < 15e-6
    fixed = power.static_current(1e-6, 6.7e-6, 1e-9, 0.3e-9, 3.1e-6, 0.3e-9) + power.clock_current(
        F_CLOCK, 0.4e-12, 0.18e-12)
    peak = power.peak_load(p["v_open"], p["r_out"], 1.33e-6, fixed, F_CLOCK, p["q_plate"] + 1.5e-12, 1.5e-12)
    assert peak > p["i_saturation"] * 1.05


def test_parasitic_ratios():
    alpha_1 = power.bottom_plate_ratio(2.7e-12, 2.8, fly_capacitance=6e-12)
    assert alpha_1 == pytest.approx(2.7e-12 / (2 * 6e-12 * 2.8), rel=1e-12)
    # with no top-plate parasitic the open-circuit output is three times vpump
    assert power.top_plate_ratio(3 * 2.8, 2.8) == pytest.approx(0.0, abs=1e-12)
    assert power.top_plate_ratio(2.8 + 2 * 2.8 / 1.1, 2.8) == pytest.approx(0.1, rel=1e-9)
    assert power.parasitic_coefficient(0.1, 0.2) == pytest.approx(0.32, rel=1e-12)


@pytest.mark.parametrize("missing", ["q_event", "i_div", "q_cmp_clock", "v_dd"])
def test_missing_parameter_fails(missing):
    p = parameters()
    del p[missing]
    with pytest.raises(KeyError):
        power.operating_point(power.complete(p), 10e-6)


def test_nonpositive_supply_current_fails():
    with pytest.raises(ValueError):
        power.efficiency(6.0, 10e-6, 3.3, 0.0)


def test_block_currents_add_up_to_the_supply_current():
    p = parameters()
    point = power.operating_point(p, 10e-6)
    groups = power.block_currents(p, point)
    assert sum(groups.values()) == pytest.approx(point["i_dd"], rel=1e-12)
    assert groups["cmp"] == pytest.approx(3.1e-6 + F_CLOCK * 0.4e-12, rel=1e-12)


def test_curve_entry_in_datasheet_units():
    entry = power.curve_entry(parameters())
    assert entry["load_ua"][0] == 0.0 and entry["load_ua"][-1] == 40.0
    assert len(entry["load_ua"]) == len(entry["eff_pct"]) == len(entry["vout_v"])
    index = entry["load_ua"].index(10.0)
    assert entry["eff_pct"][index] == pytest.approx(100 * power.operating_point(parameters(), 10e-6)["eta"])
    assert entry["vout_v"][index] == 6.0
