"""Power model of the regulated, pulse-skipping pump.

It adapts the practical power model of Ismail, "High-Voltage Generation and Drive in Low-Voltage CMOS
Technology", section 5.3.2, to a pump that fires one event on a granted clock instead of every clock,
with the charge and supply-current budgets of the ullboost architecture (Budgets: Charge, Supply
current). Every quantity is in SI units.
"""
import math

import numpy as np

# stage 1 takes its input and its plates from vpump, stage 2 its input from vmid and its plates from vpump
CURRENT_RATIO = 3

# one fly capacitor: nine 21 um cap_cmim units at the kit's typical 1.5 fF/um2 and 40 aF/um
FLY_CAPACITANCE = 9 * (21e-6 * 21e-6 * 1.5e-3 + 4 * 21e-6 * 40e-12)

# the datasheet's curve, to four times the nominal 10 uA
CURVE_LOADS = np.linspace(0, 40e-6, 81)

# both stages share the two bottom plates, so a rising plate lifts one fly capacitor of each stage
RISING_FLY_CAPACITORS = 2


def output_resistance(v_high, q_high, v_low, q_low, f_clock):
    """R_out from the charge per event at two output levels.

    Ismail, section 5.3.2, equations 5.18 and 5.19: the output falls linearly with the load through
    R = 1/(f C); with one event a clock the event charge is I_out / f_clock.
    """
    if v_high <= v_low:
        raise ValueError("the first output level must be the higher one")
    if q_low <= q_high:
        raise ValueError("the lower output level must draw more charge per event")
    return (v_high - v_low) / ((q_low - q_high) * f_clock)


def open_circuit_voltage(v_out, q_event, r_out, f_clock):
    """V_oc, where an event delivers no charge (Ismail, section 5.3.2, equation 5.19 at I_out = 0)."""
    return v_out + q_event * r_out * f_clock


def event_charge(v_out, v_open, r_out, f_clock):
    """q_event = (V_oc - V_out) / (R_out f_clock), the charge one event delivers at V_out.

    ullboost architecture, Budgets (Charge): q = C d, linear in the stage drop d.
    """
    return max(v_open - v_out, 0.0) / (r_out * f_clock)


def pump_current(i_load, i_div, i_leak):
    """I_out the pump must deliver: the load, the divider and the idle pump's own reverse current."""
    return i_load + i_div + i_leak


def saturation_current(q_event_reg, f_clock, i_div, i_leak):
    """The load at which one event a clock just holds the regulated output."""
    return q_event_reg * f_clock - i_div - i_leak


def output_voltage(i_load, v_reg, v_open, r_out, f_clock, i_div, i_leak):
    """V_out: the regulated level while one event a clock can carry the load, else where it just does.

    Above saturation every clock fires and q_event = I_out / f_clock, so equation 5.19 of Ismail,
    section 5.3.2, gives V_out = V_oc - I_out R_out. The rail is taken at its regulated level.
    """
    i_out = pump_current(i_load, i_div, i_leak)
    if i_out <= event_charge(v_reg, v_open, r_out, f_clock) * f_clock:
        return v_reg
    return v_open - i_out * r_out


def event_rate(i_out, q_event, f_clock):
    """f_event = I_out / q_event, at most one event a clock."""
    if q_event <= 0:
        return f_clock
    return min(i_out / q_event, f_clock)


def rail_current(i_out):
    """I_rail = 3 I_out: each coulomb at vout draws three from vpump, and the rail passes them from vdd.

    Ismail, section 5.3.2, equations 5.20 and 5.37: n I_out through the plates of n = 2 stages, and
    I_in = I_out at the input, all from one supply.
    """
    return CURRENT_RATIO * i_out


def plate_charge(q_rail_event, q_event):
    """Q_plate: the rail's charge per event beyond the ratio three (bottom plates, top plates, gates)."""
    return q_rail_event - CURRENT_RATIO * q_event


def event_overhead(q_plate, q_gen_event, q_toggle_event):
    """Q_x: charge from vdd per event beyond the ratio three (architecture, Budgets after the first
    whole circuit: charge from vdd per event besides the load's)."""
    return q_plate + q_gen_event + q_toggle_event


def clock_current(f_clock, q_cmp_clock, q_shift_clock):
    """What switches on every clock, granted or not: the comparator and the clock's level shifter."""
    return f_clock * (q_cmp_clock + q_shift_clock)


def static_current(i_bias, i_rail_static, i_gen_static, i_toggle_static, i_cmp_static, i_shift_static):
    """Every block's static bias current, with the bias source's own."""
    return i_bias + i_rail_static + i_gen_static + i_toggle_static + i_cmp_static + i_shift_static


def supply_current(i_out, f_event, q_overhead, i_clock, i_static):
    """I_dd = 3 I_out + f_event Q_x + I_clock + I_static (architecture, Budgets: Supply current)."""
    return rail_current(i_out) + f_event * q_overhead + i_clock + i_static


def efficiency(v_out, i_load, v_dd, i_dd):
    """eta = V_out I_load / (V_dd I_dd) (Ismail, section 5.3.2, equation 5.38 with V_in from vdd)."""
    if i_dd <= 0:
        raise ValueError("supply current must be positive")
    return v_out * i_load / (v_dd * i_dd)


def bottom_plate_ratio(q_plate, v_pump, fly_capacitance=FLY_CAPACITANCE):
    """alpha_1: the plate charge per event over the charge of the rising fly capacitors at vpump.

    Ismail, section 5.3.2: the bottom-plate parasitic alpha_1 C is charged to the driver's supply on
    every cycle. Here it also holds the gates and the top plates' share that passes through the plates.
    """
    return q_plate / (RISING_FLY_CAPACITORS * fly_capacitance * v_pump)


def top_plate_ratio(v_open, v_pump):
    """alpha_2 from the open-circuit output: each stage lifts its input by V_pump / (1 + alpha_2).

    Ismail, section 5.3.2, equation 5.19: V_out = n V_dd / (1 + alpha_2) at I_out = 0, with V_in = V_pump.
    """
    return 2 * v_pump / (v_open - v_pump) - 1


def parasitic_coefficient(alpha_1, alpha_2):
    """alpha_o = alpha_1 + alpha_2 + alpha_1 alpha_2 (Ismail, section 5.3.2, equation 5.26)."""
    return alpha_1 + alpha_2 + alpha_1 * alpha_2


def efficiency_form(i_load, v_out, v_dd, i_base, q_event, q_overhead, i_fixed):
    """The efficiency in the two-factor form of Ismail, section 5.3.2, equations 5.25 and 5.43.

    eta = [V_out / (3 V_dd (1 + kappa))] [I_load / (I_load + I_o')] with kappa = Q_x / (3 q_event), the
    per-event switching loss, and I_o' = I_base + I_fixed / (3 (1 + kappa)), the load-independent loss
    that takes the place of alpha_o I_o. The first factor is the regulated output over the ideal
    pump's; it falls as (V_oc - I_out R_out) above one event a clock.
    """
    kappa = q_overhead / (CURRENT_RATIO * q_event)
    i_fixed_equivalent = i_base + i_fixed / (CURRENT_RATIO * (1 + kappa))
    return v_out / (CURRENT_RATIO * v_dd * (1 + kappa)) * i_load / (i_load + i_fixed_equivalent)


def peak_load(v_open, r_out, i_base, i_fixed, f_clock, q_overhead, q_event_reg):
    """Load of highest efficiency.

    Below saturation the efficiency only rises with the load. Above it every clock fires, so
    I_dd = 3 (I_load + I_base) + f_clock Q_x + I_fixed and V_out = V_oc - (I_load + I_base) R_out, which is
    equation 5.25 of Ismail, section 5.3.2, with I_o = V_oc / R_out - I_base and
    alpha_o I_o = I_base + (f_clock Q_x + I_fixed) / 3; its maximum is equation 5.29.
    """
    i_saturation = q_event_reg * f_clock - i_base
    i_null = v_open / r_out - i_base
    lost = i_base + (f_clock * q_overhead + i_fixed) / CURRENT_RATIO
    alpha_o = lost / i_null
    i_max = (math.sqrt(alpha_o * (1 + alpha_o)) - alpha_o) * i_null
    return max(i_saturation, i_max)


def operating_point(parameters, i_load):
    """V_out, I_dd, f_event and eta at one load."""
    p = parameters
    i_leak = p.get("i_leak", 0.0)
    v_out = output_voltage(i_load, p["v_reg"], p["v_open"], p["r_out"], p["f_clock"], p["i_div"], i_leak)
    i_out = pump_current(i_load, p["i_div"], i_leak)
    q_event = event_charge(v_out, p["v_open"], p["r_out"], p["f_clock"])
    if v_out < p["v_reg"]:
        q_event = i_out / p["f_clock"]
    f_event = event_rate(i_out, q_event, p["f_clock"])
    q_overhead = event_overhead(plate_charge(p["q_rail_event"], p["q_event"]), p["q_gen_event"],
                                p["q_toggle_event"])
    i_clock = clock_current(p["f_clock"], p["q_cmp_clock"], p["q_shift_clock"])
    i_static = static_current(p["i_bias"], p["i_rail_static"], p["i_gen_static"], p["i_toggle_static"],
                              p["i_cmp_static"], p["i_shift_static"])
    i_dd = supply_current(i_out, f_event, q_overhead, i_clock, i_static)
    return {"i_load": i_load, "v_out": v_out, "i_dd": i_dd, "f_event": f_event, "q_event": q_event,
            "eta": efficiency(v_out, i_load, p["v_dd"], i_dd)}


def block_currents(parameters, point):
    """Supply current of each metered group of ullboost_core at an operating point: rail and pump,
    phase generator, comparator and divider, level shifters, and the bias source."""
    p = parameters
    i_out = pump_current(point["i_load"], p["i_div"], p.get("i_leak", 0.0))
    return {
        "rail": rail_current(i_out) + point["f_event"] * plate_charge(p["q_rail_event"], p["q_event"])
        + p["i_rail_static"],
        "gen": point["f_event"] * p["q_gen_event"] + p["i_gen_static"],
        "cmp": p["f_clock"] * p["q_cmp_clock"] + p["i_cmp_static"],
        "ls": p["f_clock"] * p["q_shift_clock"] + point["f_event"] * p["q_toggle_event"]
        + p["i_toggle_static"] + p["i_shift_static"],
        "bias": p["i_bias"],
    }


def derived(parameters):
    """The model's own figures from the block-simulation parameters."""
    p = parameters
    r_out = output_resistance(p["v_reg"], p["q_event"], p["v_low"], p["q_event_low"], p["f_clock"])
    v_open = open_circuit_voltage(p["v_reg"], p["q_event"], r_out, p["f_clock"])
    q_plate = plate_charge(p["q_rail_event"], p["q_event"])
    alpha_1 = bottom_plate_ratio(q_plate, p["v_pump"])
    alpha_2 = top_plate_ratio(v_open, p["v_pump"])
    return {"r_out": r_out, "v_open": v_open, "q_plate": q_plate, "alpha_1": alpha_1, "alpha_2": alpha_2,
            "alpha_o": parasitic_coefficient(alpha_1, alpha_2),
            "i_saturation": saturation_current(p["q_event"], p["f_clock"], p["i_div"], p.get("i_leak", 0.0))}


def complete(parameters):
    """The block-simulation parameters with the model's own figures added."""
    return {**parameters, **derived(parameters)}


def efficiency_curve(parameters, loads):
    """eta and V_out over a list of loads."""
    points = [operating_point(parameters, float(load)) for load in loads]
    return np.array([point["eta"] for point in points]), np.array([point["v_out"] for point in points])


def curve_entry(parameters, loads=CURVE_LOADS):
    """The efficiency curve as the benches write it: load in uA, efficiency in percent, output in V."""
    eta, v_out = efficiency_curve(parameters, loads)
    return {"load_ua": [round(1e6 * float(load), 6) for load in loads],
            "eff_pct": [100 * float(value) for value in eta],
            "vout_v": [float(value) for value in v_out]}
