"""Writes pump.dat and clock.dat of this folder: waveforms of known charge per event and per clock,
in the layout that the pump and clock decks of benches/pump_blocks.py write with wrdata.

Run from this folder: python3 make_tables.py
"""
import pathlib

import numpy as np

FOLDER = pathlib.Path(__file__).resolve().parent
CLOCK = 100e-9

# per event, beyond the idle flow
Q_OUT = 6.0e-12
Q_RAIL = 20.0e-12
Q_GEN = 1.5e-12
Q_SHIFT = 0.1e-12

# idle flow
I_OUT = -0.1e-6
I_RAIL = 7.0e-6
I_GEN = 2e-9
I_SHIFT = 0.2e-9

# per clock and static, and the divider
Q_CMP = 0.4e-12
Q_CLOCK = 0.2e-12
I_CMP = 3.0e-6
I_CLOCK = 0.3e-9
I_DIV = 1.2e-6

# vmid rises 1 mV and vpump 2 mV over the measured events
MID_DRIFT = 1e-3
PUMP_DRIFT = 2e-3


def pulse_points(starts, width, area, base):
    """Triangles of the given area on a constant base, as breakpoints."""
    points = {}
    for start in starts:
        points[start] = base
        points[start + width / 2] = base + 2 * area / width
        points[start + width] = base
    return points


def sample(breakpoints, grid, base):
    times = np.array(sorted(breakpoints))
    values = np.array([breakpoints[time] for time in times])
    return np.interp(grid, np.concatenate([[0], times, [grid[-1] + 1]]),
                     np.concatenate([[base], values, [base]]))


def pump_table():
    events = 102e-9 + CLOCK * np.arange(8)
    grid = set(np.round(np.arange(0, 1.31e-6, 10e-9), 12))
    for event in events:
        grid.update(np.round(event + np.array([0, 2, 3, 4, 5, 10, 12, 20, 22]) * 1e-9, 12))
    grid = np.array(sorted(grid))
    columns = {
        "out": sample(pulse_points(events + 2e-9, 20e-9, Q_OUT, I_OUT), grid, I_OUT),
        "rail": sample(pulse_points(events + 2e-9, 20e-9, Q_RAIL, I_RAIL), grid, I_RAIL),
        "gen": sample(pulse_points(events, 10e-9, Q_GEN, I_GEN), grid, I_GEN),
        "shift": sample(pulse_points(events, 4e-9, Q_SHIFT, I_SHIFT), grid, I_SHIFT),
    }
    begin, end = events[4] - 10e-9, events[4] - 10e-9 + 4 * CLOCK
    ramp = np.clip((grid - begin) / (end - begin), 0, 1)
    columns["mid"] = 4.35 + MID_DRIFT * ramp
    columns["pump"] = 2.75 + PUMP_DRIFT * ramp
    plate_a = np.zeros_like(grid)
    plate_b = np.full_like(grid, 2.75)
    for number, event in enumerate(events):
        rising = np.clip((grid - event - 3e-9) / 2e-9, 0, 1)
        if number % 2 == 0:
            plate_a, plate_b = np.maximum(plate_a, 2.75 * rising), np.minimum(plate_b, 2.75 * (1 - rising))
        else:
            plate_b, plate_a = np.maximum(plate_b, 2.75 * rising), np.minimum(plate_a, 2.75 * (1 - rising))
    columns["plate_a"] = plate_a
    columns["plate_b"] = plate_b
    return grid, columns


def clock_table():
    falls = 50e-9 + CLOCK * np.arange(6)
    grid = set(np.round(np.arange(0, 1.02e-6, 10e-9), 12))
    for fall in falls:
        grid.update(np.round(fall + np.array([0, 0.5, 2, 4, 5, 8, 50, 50.5, 52, 54, 55, 58]) * 1e-9, 12))
    grid = np.array(sorted(grid))
    clock = np.full_like(grid, 3.3)
    for fall in falls:
        clock = np.where((grid > fall) & (grid < fall + 50e-9), 0.0, clock)
    columns = {
        "out": np.full_like(grid, I_DIV),
        "cmp": sample(pulse_points(falls + 2e-9, 6e-9, Q_CMP, I_CMP), grid, I_CMP),
        "shift": sample({**pulse_points(falls, 4e-9, Q_CLOCK / 2, I_CLOCK),
                         **pulse_points(falls + 50e-9, 4e-9, Q_CLOCK / 2, I_CLOCK)}, grid, I_CLOCK),
        "clock": clock,
    }
    return grid, columns


def write(path, grid, columns):
    names = ["time"] + list(columns)
    rows = [" ".join(names)]
    for index, time in enumerate(grid):
        rows.append(" ".join(f"{value:.9e}" for value in [time] + [columns[name][index] for name in columns]))
    path.write_text("\n".join(rows) + "\n")


if __name__ == "__main__":
    write(FOLDER / "pump.dat", *pump_table())
    write(FOLDER / "clock.dat", *clock_table())
