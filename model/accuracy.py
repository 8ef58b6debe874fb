"""Output accuracy of ullboost: divider ratio, comparator offset, ripple shift and the trim.

The error budget is the one of the architecture (ullboost architecture, Budgets, Accuracy): the
output error is the divider ratio error plus five times the comparator offset plus the mean shift
of the ripple. The trim rule and its step are those of the specification's divider (4-bit trim in
0.4 % steps, code 8 at mid). The dissertation that the pump follows has no regulation loop, so
nothing here is taken from it.
"""
import numpy as np

V_TARGET = 6.0
V_REF = 1.2
CODE_MID = 8
CODES = 16
TRIM_STEP_PCT = -0.4
ERROR_BAND_PCT = 0.5


def regulated_output(k_div, v_ref, v_os, dv_ripple=0.0):
    """V_out = (V_ref + V_os) / k_div + dV_ripple.

    The comparator trips where k_div * V_out - V_ref equals its input offset V_os, and the
    bang-bang loop holds the mean of the output dV_ripple above that trip point (model.regulation).
    """
    k_div = np.asarray(k_div, dtype=float)
    if np.any(k_div <= 0):
        raise ValueError("a divider ratio must be positive")
    return (v_ref + np.asarray(v_os, dtype=float)) / k_div + dv_ripple


def output_error_pct(v_out, v_target=V_TARGET):
    """e = (V_out / V_target - 1) * 100 %."""
    return (np.asarray(v_out, dtype=float) / v_target - 1) * 100


def ratio_error_pct(k_div, k_nominal=V_REF / V_TARGET):
    """Share of the output error due to the divider alone: k_nominal / k_div - 1, in %."""
    return (k_nominal / np.asarray(k_div, dtype=float) - 1) * 100


def offset_at_output(v_os, k_div):
    """An input offset V_os moves the output by V_os / k_div, five times V_os at k_div = 0.2."""
    return np.asarray(v_os, dtype=float) / k_div


def trim_step_pct(k_div):
    """Output step of each code, in % of the output at mid code (negative: a higher code lowers V_out).

    The mean over the whole range, (V_out(15) - V_out(0)) / 15 / V_out(8).
    """
    k_div = np.asarray(k_div, dtype=float)
    if k_div.shape != (CODES,):
        raise ValueError(f"a trim sweep has {CODES} ratios, not {k_div.shape}")
    v_out = 1 / k_div
    return (v_out[-1] - v_out[0]) / (CODES - 1) / v_out[CODE_MID] * 100


def comparator_offset(v_os_pre, v_os_latch, a_pre):
    """V_os = V_os,pre + V_os,latch / A_pre: the latch's own offset divided by the preamplifier's gain."""
    if a_pre <= 0:
        raise ValueError("the preamplifier gain must be positive")
    return v_os_pre + v_os_latch / a_pre


def latch_offset(v_os, v_os_pre, a_pre):
    """The latch offset that a measured total offset implies, the inverse of comparator_offset."""
    if a_pre <= 0:
        raise ValueError("the preamplifier gain must be positive")
    return (v_os - v_os_pre) * a_pre


def trim_code(e_mid_pct, step_pct=TRIM_STEP_PCT, code_mid=CODE_MID):
    """n = clamp(round(n_mid - e_mid / s), 0, 15).

    Production test measures the error e_mid at code n_mid at 3.3 V and 27 C, and takes the code
    whose nominal step s cancels it. The code is then held at every supply and temperature.
    """
    if not np.isfinite(e_mid_pct):
        raise ValueError("the error at mid code is not a number")
    code = int(np.round(code_mid - e_mid_pct / step_pct))
    return min(max(code, 0), CODES - 1)


def trim_coverage_pct(errors_pct, band_pct=ERROR_BAND_PCT):
    """Share of samples whose error after trim lies within the band, in %."""
    errors_pct = np.asarray(errors_pct, dtype=float)
    if errors_pct.size == 0 or not np.all(np.isfinite(errors_pct)):
        raise ValueError("coverage needs at least one finite error")
    return 100 * np.count_nonzero(np.abs(errors_pct) <= band_pct) / errors_pct.size


def largest_error_pct(errors_pct):
    """The error of largest magnitude, with its sign."""
    errors_pct = np.asarray(errors_pct, dtype=float)
    if errors_pct.size == 0 or not np.all(np.isfinite(errors_pct)):
        raise ValueError("the largest error needs at least one finite error")
    return float(errors_pct[np.argmax(np.abs(errors_pct))])


def histogram(errors_pct, width_pct=0.05):
    """Counts of the errors in bins of a fixed width, centred on zero."""
    errors_pct = np.asarray(errors_pct, dtype=float)
    if errors_pct.size == 0 or not np.all(np.isfinite(errors_pct)):
        raise ValueError("a histogram needs at least one finite error")
    reach = (np.ceil(np.max(np.abs(errors_pct)) / width_pct - 0.5) + 0.5) * width_pct
    edges = np.arange(-reach, reach + width_pct / 2, width_pct)
    counts, edges = np.histogram(errors_pct, bins=edges)
    return counts, edges
