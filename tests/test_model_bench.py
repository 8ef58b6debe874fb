import pathlib

import numpy as np
import pytest

import blocks
import model_monte_carlo as bench
from model import accuracy


def printed(error_mid_pct=0.0, step_pct=-0.4, offset_uv=0.0, preamp_uv=0.0, gain=25.0):
    """The figures that a sample run prints, for a divider with the given error and step."""
    codes = np.arange(accuracy.CODES)
    v_out = 6.0 * (1 + error_mid_pct / 100) * (1 + step_pct / 100 * (codes - accuracy.CODE_MID))
    ratios = accuracy.V_REF / v_out
    found = {f"ratio_ppm_{code}": (ratios[code] * 5 - 1) * 1e6 for code in codes}
    found.update(idiv_na=1200.0, preamp_offset_uv=preamp_uv, preamp_gain=gain, offset_uv=offset_uv)
    return found


def test_sample_figures_in_si_units():
    sample = bench.sample_figures(printed(offset_uv=700.0, preamp_uv=580.0, gain=26.0))
    assert sample["ratios"][accuracy.CODE_MID] == pytest.approx(0.2)
    assert sample["ratios"][0] < sample["ratios"][15]
    assert sample["offset"] == pytest.approx(700e-6)
    assert sample["offset_pre"] == pytest.approx(580e-6)
    assert sample["gain"] == 26.0
    assert sample["i_div"] == pytest.approx(1.2e-6)


@pytest.mark.parametrize("name, value", [("ratio_ppm_3", None), ("preamp_gain", None), ("idiv_na", None),
                                         ("offset_uv", None),
                                         ("preamp_gain", float("nan")), ("preamp_gain", -20.0),
                                         ("ratio_ppm_8", -1.2e6)])
def test_missing_or_garbled_figure_fails(name, value):
    found = printed()
    if value is None:
        del found[name]
    else:
        found[name] = value
    with pytest.raises(blocks.BlockError):
        bench.sample_figures(found)


def trimmed(error_mid_pct, step_pct=-0.4, **offsets):
    sample = bench.sample_figures(printed(error_mid_pct, step_pct, **offsets))
    return bench.trim_sample(sample, sample, 2.7e-12, 2.7e-12)


def test_trim_of_a_high_output():
    result = trimmed(0.8)
    assert result["code"] == 10
    assert result["untrimmed"] == pytest.approx(0.8 + 100 * 1.28e-3 / 6, abs=0.01)
    assert abs(result["trimmed"]) < 0.2


def test_trim_of_a_low_output():
    result = trimmed(-0.8)
    assert result["code"] == 6
    assert abs(result["trimmed"]) < 0.2


def test_offset_enters_five_times():
    result = trimmed(0.0, offset_uv=1000.0, preamp_uv=1000.0)
    assert result["untrimmed"] == pytest.approx(100 * (5e-3 + 1.28e-3) / 6, abs=0.005)


def test_divider_in_the_wrong_direction_fails_the_band():
    result = trimmed(0.8, step_pct=+0.4)
    assert result["code"] == 10
    assert result["trimmed"] > 1.5
    assert result["step"] == pytest.approx(0.4, rel=0.01)


def test_offset_at_the_corner_is_the_bisected_one_and_the_relation_is_checked():
    trim = bench.sample_figures(printed(offset_uv=900.0, preamp_uv=500.0, gain=25.0))
    corner = bench.sample_figures(printed(offset_uv=700.0, preamp_uv=400.0, gain=50.0))
    result = bench.trim_sample(trim, corner, 2.7e-12, 2.7e-12)
    assert result["offset_trim"] == pytest.approx(900e-6)
    assert result["offset_corner"] == pytest.approx(700e-6)
    assert result["relation_error"] == pytest.approx(100e-6)
    assert result["untrimmed"] == pytest.approx(100 * (3.5e-3 + 1.28e-3) / 6, abs=0.005)
