"""The bang-bang regulation cycle of ullboost as a discrete-time loop.

The comparator decides on each falling clock edge, the controller samples the decision on the next
rising edge and grants one event, and the event raises the output by q_event / C_load one launch
delay later (ullboost architecture, Operation). Between events the load and the divider draw the
output down. Nothing here comes from the dissertation, whose pumps run unregulated.
"""
from dataclasses import dataclass

import numpy as np

F_CLK = 10e6
T_LAUNCH = 10e-9
C_LOAD = 100e-12
I_LOAD = 10e-6
R_DIV = 5e6


@dataclass
class Cycle:
    mean_offset: float
    ripple: float
    events: int
    clocks: int


def event_step(q_event, c_load=C_LOAD):
    """dV = q_event / C_load."""
    if q_event <= 0 or c_load <= 0:
        raise ValueError("event charge and load capacitance must be positive")
    return q_event / c_load


def droop_rate(i_load, i_div, c_load=C_LOAD):
    """dV/dt = (I_load + I_div) / C_load between events."""
    if i_load + i_div <= 0:
        raise ValueError("the output must be loaded")
    return (i_load + i_div) / c_load


def regulate(q_event, i_load=I_LOAD, i_div=6.0 / R_DIV, c_load=C_LOAD, f_clk=F_CLK,
             t_launch=T_LAUNCH, v_start=0.0, settle=200, clocks=20000):
    """Runs the loop about a threshold at 0 V and returns the mean of the output above it and
    the ripple peak to peak, both over `clocks` clocks after `settle` clocks.

    Clock n rises at n T and falls at (n + 1/2) T. A low decision on a falling edge launches an
    event t_launch after the next rising edge, so t_launch must be shorter than half a clock.
    """
    period = 1 / f_clk
    if not 0 <= t_launch < period / 2:
        raise ValueError("the launch delay must be shorter than half a clock")
    step = event_step(q_event, c_load)
    slope = droop_rate(i_load, i_div, c_load)

    time = 0.0
    level = v_start
    area = 0.0
    lowest = np.inf
    highest = -np.inf
    events = 0
    granted = False
    counting = False

    def advance(until):
        nonlocal time, level, area, lowest, highest
        span = until - time
        end = level - slope * span
        if counting:
            area += (level + end) / 2 * span
            lowest = min(lowest, end)
            highest = max(highest, level)
        time, level = until, end

    for clock in range(settle + clocks):
        if clock == settle:
            counting = True
            start = time
            lowest = highest = level

        advance(clock * period + t_launch)
        if granted:
            level += step
            if counting:
                events += 1
                highest = max(highest, level)

        advance((clock + 0.5) * period)
        granted = level < 0.0

    advance((settle + clocks) * period)
    return Cycle(mean_offset=area / (time - start), ripple=highest - lowest,
                 events=events, clocks=clocks)


def mean_offset_average(q_event, i_load=I_LOAD, i_div=6.0 / R_DIV, c_load=C_LOAD, f_clk=F_CLK,
                        t_launch=T_LAUNCH):
    """dV_ripple = dV / 2 - (dV/dt) (T / 2 + T / 2 + t_launch).

    The output is sampled below the threshold by anything up to one clock's droop, evenly where the
    step is no rational multiple of that droop, and then droops on for the half clock and the
    launch delay before the event lands.
    """
    period = 1 / f_clk
    slope = droop_rate(i_load, i_div, c_load)
    return event_step(q_event, c_load) / 2 - slope * (period + t_launch)
