"""Waveform measurements of the whole-circuit benches."""
import pathlib

import numpy as np


class MeasureError(Exception):
    pass


def read_table(path, needed):
    """Columns written by ngspice wrdata with wr_singlescale and wr_vecnames."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"no waveform table {path}")
    lines = path.read_text().split("\n")
    names = lines[0].split()
    if not names:
        raise MeasureError(f"{path} has no header")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number} has {len(fields)} fields, expected {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise MeasureError(f"{path}:{number} is not numeric") from error
    if len(rows) < 2:
        raise MeasureError(f"{path} holds fewer than two points")
    data = np.array(rows)
    table = {name.lower(): data[:, index] for index, name in enumerate(names)}
    for name in needed:
        if name.lower() not in table:
            raise MeasureError(f"{path} has no column {name}")
    time = table[names[0].lower()]
    if np.any(np.diff(time) <= 0):
        raise MeasureError(f"{path} time is not increasing")
    return table


def rising_edges(time, signal, threshold):
    above = signal >= threshold
    index = np.nonzero(~above[:-1] & above[1:])[0]
    fraction = (threshold - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def event_launches(time, plate_a, plate_b, threshold):
    """Every pumping event raises exactly one bottom plate."""
    return np.sort(np.concatenate([rising_edges(time, plate_a, threshold),
                                   rising_edges(time, plate_b, threshold)]))


def cycle_starts(launches, clock_period):
    """Launches that follow a clock with no event open a regulation cycle."""
    if len(launches) == 0:
        return launches
    gaps = np.diff(launches)
    first = launches[1:][gaps > 1.5 * clock_period]
    return first


def whole_cycles(starts, begin, end, least=4):
    """First and last cycle start inside the window, with at least `least` whole cycles between them."""
    inside = starts[(starts >= begin) & (starts <= end)]
    if len(inside) < least + 1:
        raise MeasureError(f"{max(len(inside) - 1, 0)} whole regulation cycles between {begin:g} s and "
                           f"{end:g} s, fewer than {least}")
    return inside[0], inside[-1]


def _integral(time, values, begin, end):
    grid = np.concatenate([[begin], time[(time > begin) & (time < end)], [end]])
    return np.trapezoid(np.interp(grid, time, values), grid)


def mean(time, values, begin, end):
    return _integral(time, values, begin, end) / (end - begin)


def ripple(time, values, begin, end):
    inside = (time >= begin) & (time <= end)
    return float(values[inside].max() - values[inside].min())


def efficiency_pct(time, vout, idd, vdd, iload, cload, begin, end):
    """Vout*Iout over Vdd*Idd between two points at the same place of a regulation cycle.

    idd is the current drawn from the supply, positive when drawn.
    """
    energy_in = vdd * _integral(time, idd, begin, end)
    if energy_in <= 0:
        raise MeasureError("supply energy is not positive; check the sign of idd")
    return 100.0 * output_energy(time, vout, iload, cload, begin, end) / energy_in


def output_energy(time, vout, iload, cload, begin, end):
    return iload * _integral(time, vout, begin, end) + stored_energy(time, vout, cload, begin, end)


def stored_energy(time, voltage, capacitance, begin, end):
    """Energy that a capacitor to ground takes between two times."""
    return 0.5 * capacitance * (np.interp(end, time, voltage) ** 2 - np.interp(begin, time, voltage) ** 2)


def check_reservoirs(time, reservoirs, energy_out, begin, end, share=0.005):
    """Refuse a window over which an uncounted reservoir gives up or takes energy.

    reservoirs maps a name to (voltage, capacitance).
    """
    if energy_out <= 0:
        raise MeasureError("output energy is not positive")
    for name, (voltage, capacitance) in reservoirs.items():
        change = stored_energy(time, voltage, capacitance, begin, end)
        if abs(change) > share * energy_out:
            raise MeasureError(f"reservoir {name} changes by {1e12 * change:.3g} pJ over the window, "
                               f"over {100 * share:g}% of the output energy {1e12 * energy_out:.3g} pJ")


def largest_step(time, vout, launches, settle):
    """Largest rise of vout across one event, read a settle time after its launch."""
    if len(launches) == 0:
        raise MeasureError("no event was launched")
    after = np.interp(launches + settle, time, vout)
    before = np.interp(launches, time, vout)
    return float((after - before).max())


def quiescent_current(time, vout, idd, launch, settle, end):
    """Mean supply current of a regulation cycle with no load, from one event and the quiet time after it.

    With no load a cycle is longer than a bench can run, so it is rebuilt: the event's own charge comes
    back once every step / droop seconds, on top of the idle current.
    """
    quiet = (time >= launch + settle) & (time <= end)
    if quiet.sum() < 10 or end - launch - settle < 1e-6:
        raise MeasureError("less than 1 us of quiet time after the event")
    idle = mean(time, idd, launch + settle, end)
    slope = np.polyfit(time[quiet], vout[quiet], 1)[0]
    if slope >= 0:
        raise MeasureError("the output does not droop after the event")
    before = np.interp(launch, time, vout)
    after = np.interp(launch + settle, time, vout) - slope * settle
    step = after - before
    if step <= 0:
        raise MeasureError("the event did not raise the output")
    charge = _integral(time, idd - idle, launch, launch + settle)
    return idle + charge * (-slope) / step, step, -slope
