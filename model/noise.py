"""Output noise of ullboost, an estimate from small-signal .noise densities.

ngspice has no periodic noise analysis, so the clocked comparator and the pump are represented by
their operating points between decisions and between events. The comparator samples its
preamplifier's output on every falling clock edge, so all noise within the preamplifier's own
bandwidth is sampled and folds into the band up to half the clock rate. Its sampled variance is
therefore the integral of the output density over the whole band, well past the preamplifier's
pole, referred to the input by the gain at low frequency. An error in the sampled vfb moves the
output by 1 / k_div, as an offset does. Noise of the pump's own switches follows Ismail, "High-Voltage
Generation and Drive in Low-Voltage CMOS Technology", section 5.4, and settles at kT / C_L.
"""
from dataclasses import dataclass

import numpy as np
from scipy import integrate

BOLTZMANN = 1.380649e-23
F_LOW = 1.0


@dataclass
class Noise:
    divider: float
    comparator: float
    rail: float
    pump: float
    total: float


def read_spectrum(path, columns=1):
    """Frequencies and densities from an ngspice wrdata file (frequency, value pairs per vector)."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise ValueError(f"{path}: not a table of numbers ({error})") from None
    if table.shape[0] < 2 or table.shape[1] != 2 * columns:
        raise ValueError(f"{path}: expected {2 * columns} columns of at least two rows, found {table.shape}")
    frequency = table[:, 0]
    for column in range(1, columns):
        if not np.allclose(table[:, 2 * column], frequency):
            raise ValueError(f"{path}: the vectors do not share one frequency axis")
    densities = [table[:, 2 * column + 1] for column in range(columns)]
    if not np.all(np.diff(frequency) > 0) or not all(np.all(np.isfinite(d)) and np.all(d >= 0) for d in densities):
        raise ValueError(f"{path}: frequencies must rise and densities be finite and not negative")
    return (frequency, *densities)


def rms(frequency, density, f_low=F_LOW, f_high=None):
    """v_rms = sqrt(integral of e_n(f)^2 df) between f_low and f_high, with e_n in V/sqrt(Hz)."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    f_high = frequency[-1] if f_high is None else f_high
    if not frequency[0] <= f_low < f_high <= frequency[-1]:
        raise ValueError(f"the band {f_low:g} to {f_high:g} Hz is not within the spectrum")
    inside = (frequency > f_low) & (frequency < f_high)
    grid = np.concatenate(([f_low], frequency[inside], [f_high]))
    power = np.interp(grid, frequency, density ** 2)
    return float(np.sqrt(integrate.trapezoid(power, grid)))


def sampled_input_noise(frequency, output_density, input_density, f_low=F_LOW):
    """sigma_in = sqrt(integral of e_out^2 df) / |A(f_low)|, where A = e_out / e_in.

    The comparator samples the preamplifier's output, so its whole band counts, divided by the gain
    that a slow input sees.
    """
    gain = gain_at(frequency, output_density, input_density, f_low)
    return rms(frequency, output_density, f_low) / gain


def gain_at(frequency, output_density, input_density, f):
    gain = np.asarray(output_density, dtype=float) / np.asarray(input_density, dtype=float)
    value = float(np.interp(f, frequency, gain))
    if not np.isfinite(value) or value <= 0:
        raise ValueError("the preamplifier gain is not positive")
    return value


def filtered_rms(frequency, density, response, f_low=F_LOW):
    """sqrt(integral of e_n^2 |H(f)|^2 df): a source noise seen through a response H."""
    return rms(frequency, np.asarray(density) * np.asarray(response), f_low)


def rail_sensitivity(q_event, v_pump, v_out, c_load, gain=3.0):
    """d(dV_ripple)/d(v_pump) = (1/2) (q_event / C_load) g / (g v_pump - v_out).

    The event charge is proportional to the drop between the open-circuit output g v_pump
    (about three times the rail) and the output, and the mean of the output moves with half a step.
    """
    if gain * v_pump <= v_out:
        raise ValueError("the rail cannot reach the output")
    return 0.5 * q_event / c_load * gain / (gain * v_pump - v_out)


def pump_thermal(c_load, temperature_c):
    """v_rms^2 = k T / C_L for the pump's switches (section 5.4)."""
    return float(np.sqrt(BOLTZMANN * (temperature_c + 273.15) / c_load))


def output_noise(divider, comparator, rail, pump, k_div, rail_gain):
    """sigma_out^2 = (sigma_div^2 + sigma_cmp^2) / k_div^2 + (g_rail sigma_rail)^2 + sigma_pump^2.

    The sources are independent. divider is the vfb noise that the comparator samples, comparator
    its own input-referred sampled noise, rail the vpump noise and pump the switch noise on C_L.
    """
    parts = np.array([divider / k_div, comparator / k_div, rail_gain * rail, pump])
    if not np.all(np.isfinite(parts)):
        raise ValueError("a noise contribution is not a number")
    return Noise(*parts, total=float(np.sqrt(np.sum(parts ** 2))))
