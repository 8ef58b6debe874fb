import math
import pathlib

import numpy as np
import pytest

from model import accuracy, noise, regulation

CASES = pathlib.Path(__file__).parent / "cases" / "model"


def divider(error_mid_pct, step_pct=-0.4):
    """Ratios of a divider whose output at code c is 6 V (1 + e_mid) (1 + s (c - 8)), in %."""
    codes = np.arange(accuracy.CODES)
    v_out = 6.0 * (1 + error_mid_pct / 100) * (1 + step_pct / 100 * (codes - accuracy.CODE_MID))
    return accuracy.V_REF / v_out


# regulated output and error

def test_perfect_divider_and_no_offset_give_no_error():
    v_out = accuracy.regulated_output(0.2, 1.2, 0.0)
    assert v_out == pytest.approx(6.0, abs=1e-12)
    assert accuracy.output_error_pct(v_out) == pytest.approx(0.0, abs=1e-12)


def test_offset_counts_five_times_at_the_output():
    assert accuracy.offset_at_output(1e-3, 0.2) == pytest.approx(5e-3)
    v_out = accuracy.regulated_output(0.2, 1.2, 1e-3, dv_ripple=2e-3)
    assert v_out == pytest.approx(6.007)
    assert accuracy.output_error_pct(v_out) == pytest.approx(0.7 / 6.0)


def test_ratio_high_means_output_low():
    assert accuracy.ratio_error_pct(0.2 * 1.01) == pytest.approx(-0.990099, rel=1e-5)
    assert accuracy.ratio_error_pct(0.2 / 1.01) == pytest.approx(1.0)


def test_negative_ratio_fails():
    with pytest.raises(ValueError):
        accuracy.regulated_output(-0.2, 1.2, 0.0)


# trim step and rule

def test_trim_step_of_the_designed_direction():
    assert accuracy.trim_step_pct(divider(0.0)) == pytest.approx(-0.4, rel=1e-3)
    assert accuracy.trim_step_pct(divider(0.0, step_pct=0.8)) == pytest.approx(0.8, rel=1e-3)


def test_trim_step_needs_sixteen_ratios():
    with pytest.raises(ValueError):
        accuracy.trim_step_pct(divider(0.0)[:15])


@pytest.mark.parametrize("error, code", [(0.8, 10), (-0.8, 6), (0.0, 8), (0.19, 8), (0.21, 9), (-1.3, 5)])
def test_trim_code(error, code):
    assert accuracy.trim_code(error) == code


def test_trim_code_clamps():
    assert accuracy.trim_code(5.0) == 15
    assert accuracy.trim_code(-5.0) == 0


def test_trim_code_of_a_missing_measurement_fails():
    with pytest.raises(ValueError):
        accuracy.trim_code(float("nan"))


@pytest.mark.parametrize("error", [0.8, -0.8, 0.55, -0.33])
def test_residual_after_trim_is_under_half_a_step(error):
    ratios = divider(error)
    code = accuracy.trim_code(error)
    residual = accuracy.output_error_pct(accuracy.regulated_output(ratios[code], 1.2, 0.0))
    assert abs(residual) < 0.2


def test_step_in_the_wrong_direction_doubles_the_error_and_is_caught():
    ratios = divider(0.8, step_pct=+0.4)
    code = accuracy.trim_code(0.8)
    assert code == 10
    residual = accuracy.output_error_pct(accuracy.regulated_output(ratios[code], 1.2, 0.0))
    assert residual == pytest.approx(1.6, abs=0.02)
    assert accuracy.trim_coverage_pct([residual, 0.1]) == 50.0


# comparator offset

def test_latch_offset_is_divided_by_the_preamplifier_gain():
    assert accuracy.comparator_offset(0.5e-3, 10e-3, 25.0) == pytest.approx(0.9e-3)
    assert accuracy.latch_offset(0.9e-3, 0.5e-3, 25.0) == pytest.approx(10e-3)


def test_offset_drift_with_gain():
    latch = accuracy.latch_offset(0.9e-3, 0.5e-3, 25.0)
    assert accuracy.comparator_offset(0.4e-3, latch, 50.0) == pytest.approx(0.6e-3)


def test_zero_gain_fails():
    with pytest.raises(ValueError):
        accuracy.comparator_offset(0.0, 1e-3, 0.0)


# statistics

def test_largest_error_keeps_its_sign_in_both_orders():
    assert accuracy.largest_error_pct([0.3, -0.4]) == -0.4
    assert accuracy.largest_error_pct([-0.4, 0.3]) == -0.4
    assert accuracy.largest_error_pct([0.4, -0.3]) == 0.4
    assert accuracy.largest_error_pct([-0.3, 0.4]) == 0.4


def test_coverage():
    assert accuracy.trim_coverage_pct([0.1, 0.6, -0.49, -0.51]) == 50.0
    assert accuracy.trim_coverage_pct([0.5, -0.5]) == 100.0


@pytest.mark.parametrize("errors", [[], [0.1, float("nan")]])
def test_statistics_of_missing_errors_fail(errors):
    with pytest.raises(ValueError):
        accuracy.trim_coverage_pct(errors)
    with pytest.raises(ValueError):
        accuracy.largest_error_pct(errors)
    with pytest.raises(ValueError):
        accuracy.histogram(errors)


def test_histogram():
    counts, edges = accuracy.histogram([0.01, -0.01, 0.06, 0.12, -0.2], width_pct=0.05)
    assert counts.sum() == 5
    assert np.diff(edges) == pytest.approx(0.05)
    assert edges[0] == pytest.approx(-0.225)
    assert counts[np.searchsorted(edges, 0.0) - 1] == 2


# regulation loop

def test_step_three_clocks_of_droop_by_hand():
    # 30 mv steps, 10 mv of droop a clock, the output 5 mv low at the first decision:
    # decisions at -5, 15 and 5 mv, an event every third clock 60 ns after a low decision,
    # so the output runs -5 to -11 mv for 60 ns and 19 to -5 mv for 240 ns, a mean of 4 mv
    cycle = regulation.regulate(3e-12, i_load=10e-6, i_div=0.0, v_start=0.0, settle=30, clocks=3000)
    assert cycle.mean_offset == pytest.approx(4e-3, abs=1e-6)
    assert cycle.ripple == pytest.approx(30e-3, abs=1e-6)
    assert cycle.events == 1000


def test_start_phase_moves_the_mean_of_a_locked_cycle():
    cycle = regulation.regulate(3e-12, i_load=10e-6, i_div=0.0, v_start=-4e-3, settle=30, clocks=3000)
    assert cycle.mean_offset == pytest.approx(0.0, abs=1e-6)


def test_mean_offset_average_matches_an_unlocked_cycle():
    q_event = 3e-12 * math.sqrt(2)
    expected = q_event / 100e-12 / 2 - 10e-3 * 1.1
    assert regulation.mean_offset_average(q_event, i_load=10e-6, i_div=0.0) == pytest.approx(expected)
    cycle = regulation.regulate(q_event, i_load=10e-6, i_div=0.0, clocks=40000)
    assert cycle.mean_offset == pytest.approx(expected, abs=0.1e-3)
    assert cycle.ripple == pytest.approx(q_event / 100e-12 + 10e-3, abs=0.2e-3)


def test_divider_current_adds_to_the_droop():
    assert regulation.droop_rate(10e-6, 1.2e-6) == pytest.approx(0.112e6)


@pytest.mark.parametrize("arguments", [{"q_event": 0.0}, {"q_event": 3e-12, "t_launch": 50e-9},
                                       {"q_event": 3e-12, "i_load": 0.0, "i_div": 0.0}])
def test_regulation_rejects_impossible_loops(arguments):
    with pytest.raises(ValueError):
        regulation.regulate(**arguments)


# noise

def test_flat_density_integrates_to_density_times_root_bandwidth():
    frequency, density = noise.read_spectrum(CASES / "flat_noise.txt")
    assert noise.rms(frequency, density) == pytest.approx(2e-6 * math.sqrt(1e6 - 1))
    assert noise.rms(frequency, density, f_low=100.0, f_high=1e4) == pytest.approx(2e-6 * math.sqrt(9900))


def test_single_pole_integrates_to_its_noise_bandwidth():
    frequency = np.logspace(0, 12, 241)
    density = 1e-6 / np.sqrt(1 + (frequency / 1e6) ** 2)
    assert noise.rms(frequency, density) == pytest.approx(1e-6 * math.sqrt(math.pi / 2 * 1e6), rel=0.01)


def test_band_outside_the_spectrum_fails():
    frequency, density = noise.read_spectrum(CASES / "flat_noise.txt")
    with pytest.raises(ValueError):
        noise.rms(frequency, density, f_low=0.1)
    with pytest.raises(ValueError):
        noise.rms(frequency, density, f_high=1e7)


def test_sampled_input_noise_divides_by_the_gain():
    frequency, output, referred = noise.read_spectrum(CASES / "preamp_noise.txt", columns=2)
    assert noise.gain_at(frequency, output, referred, 1.0) == pytest.approx(30.0)
    assert noise.sampled_input_noise(frequency, output, referred) == pytest.approx(1e-6 * math.sqrt(1e6 - 1))


def test_noise_through_a_response():
    frequency, density = noise.read_spectrum(CASES / "flat_noise.txt")
    response = np.full_like(frequency, 0.5)
    assert noise.filtered_rms(frequency, density, response) == pytest.approx(1e-6 * math.sqrt(1e6 - 1))


@pytest.mark.parametrize("name, columns", [("garbled_noise.txt", 1), ("broken_noise.txt", 1),
                                           ("flat_noise.txt", 2), ("missing_noise.txt", 1)])
def test_bad_spectrum_fails(name, columns):
    with pytest.raises((ValueError, OSError)):
        noise.read_spectrum(CASES / name, columns=columns)


def test_rail_sensitivity_by_hand():
    assert noise.rail_sensitivity(3e-12, 2.7, 6.0, 100e-12) == pytest.approx(0.5 * 0.03 * 3 / 2.1)
    with pytest.raises(ValueError):
        noise.rail_sensitivity(3e-12, 1.9, 6.0, 100e-12)


def test_pump_switch_noise_is_kt_over_c():
    assert noise.pump_thermal(100e-12, 27.0) == pytest.approx(6.4374e-6, rel=1e-4)


def test_output_noise_adds_referred_powers():
    total = noise.output_noise(divider=30e-6, comparator=40e-6, rail=1e-3, pump=0.0, k_div=0.2, rail_gain=0.0)
    assert total.divider == pytest.approx(150e-6)
    assert total.comparator == pytest.approx(200e-6)
    assert total.total == pytest.approx(250e-6)
    with pytest.raises(ValueError):
        noise.output_noise(divider=float("nan"), comparator=0.0, rail=0.0, pump=0.0, k_div=0.2, rail_gain=0.0)
