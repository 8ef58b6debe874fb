import numpy as np
import pytest

from measure import MeasureError
from startup import settle_time


def ramp(settle_at, final=6.0, end=14e-6):
    time = np.linspace(0, end, 14001)
    vout = np.clip(final * (time - 1e-6) / (settle_at - 1e-6), 0, None)
    vout = np.minimum(vout, final)
    return time, vout


@pytest.mark.parametrize("settle_at", [5e-6, 9e-6])
def test_settle_time_of_a_ramp(settle_at):
    time, vout = ramp(settle_at)
    settle, final = settle_time(time, vout, 1e-6, 0.02, 1e-6)
    expected = 0.98 * (settle_at - 1e-6)
    assert settle == pytest.approx(expected, abs=2e-9)
    assert final == pytest.approx(6.0)


def test_settle_time_counts_a_late_excursion():
    time, vout = ramp(5e-6)
    vout = vout.copy()
    vout[(time > 8e-6) & (time < 8.2e-6)] = 5.7
    settle, _ = settle_time(time, vout, 1e-6, 0.02, 1e-6)
    assert settle == pytest.approx(7.2e-6, abs=2e-9)


def test_settle_time_refuses_unsettled_output():
    time, vout = ramp(13.5e-6)
    with pytest.raises(MeasureError):
        settle_time(time, vout, 1e-6, 0.02, 1e-6)
