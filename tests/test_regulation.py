import numpy as np
import pytest

import regulation
from measure import MeasureError
from test_measure import CLOAD, ILOAD, VDD, pulse_train


def table_of(mid_drift=0.0):
    time, vout, idd, plate_a, plate_b, exact = pulse_train()
    table = {"time": time, "out": vout, "idd": idd, "plate_a": plate_a, "plate_b": plate_b,
             "mid": 4.3 + mid_drift * time / time[-1], "rail": np.full_like(time, 2.7)}
    for block in ("rail", "gen", "cmp", "ls"):
        table[f"idd_{block}"] = idd / 4
    return table, exact


def test_figures_of_a_settled_window():
    table, exact = table_of()
    result = regulation.figures(table, VDD, ILOAD, CLOAD, 0.3e-6, 3.5e-6, {"mid": 12e-12, "rail": 40e-12})
    assert result["eff_pct"] == pytest.approx(exact, abs=0.05)
    assert result["window_us"] == pytest.approx(3.0, abs=0.01)


@pytest.mark.parametrize("drift", [-0.1, 0.1])
def test_figures_refuse_the_efficiency_of_a_drifting_reservoir(drift, capsys):
    table, _ = table_of(mid_drift=drift)
    result = regulation.figures(table, VDD, ILOAD, CLOAD, 0.3e-6, 3.5e-6, {"mid": 12e-12})
    assert "eff_pct" not in result
    assert result["vout_mean_v"] == pytest.approx(6.0, abs=0.1)
    assert "reservoir mid" in capsys.readouterr().err


def test_figures_refuse_a_window_of_three_cycles():
    table, _ = table_of()
    with pytest.raises(MeasureError, match="fewer than 4"):
        regulation.figures(table, VDD, ILOAD, CLOAD, 0.3e-6, 1.3e-6, {})


@pytest.mark.parametrize("text", ["mid", "mid=", "vmid=12e-12", "mid=twelve"])
def test_garbled_reservoir_is_refused(text):
    with pytest.raises((SystemExit, ValueError)):
        regulation.main(["--iload", "10e-6", "--reservoir", text])
