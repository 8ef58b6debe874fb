import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "tools"))
import bench_times


def test_stop_time_with_suffix():
    assert bench_times.simulated_seconds("x\n.control\ntran 1n 14u 0 4n\n.endc\n") == pytest.approx(14e-6)
    assert bench_times.simulated_seconds("tran 0.5n 2050n uic\n") == pytest.approx(2.05e-6)
    assert bench_times.simulated_seconds("tran 1e-9 4e-6\n") == pytest.approx(4e-6)


def test_no_or_several_transients():
    assert bench_times.simulated_seconds("op\nac dec 40 100 1G\n") is None
    assert bench_times.simulated_seconds("tran 1n 2u\ntran 1n 4u\n") is None


def test_transient_in_a_loop_has_no_rate():
    deck = ".control\nforeach level 0 0.6 1.2\n  alter vfb dc = $level\n  tran 0.5n 2u\nend\n.endc\n"
    assert bench_times.simulated_seconds(deck) is None
    assert bench_times.simulated_seconds(deck.replace("foreach level 0 0.6 1.2", "repeat 3")) is None


def test_rate_printed_per_run(tmp_path, capsys):
    run = tmp_path / "spec" / "startup" / "tt"
    run.mkdir(parents=True)
    (run / "run.sp").write_text("t\ntran 1n 2u 0 4n\n")
    (run / "run.log").write_text("done\n")
    deck, log = run / "run.sp", run / "run.log"
    import os
    os.utime(deck, (1000, 1000))
    os.utime(log, (1300, 1300))
    assert bench_times.main([str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "300 s" in out and "150 s a simulated us" in out


def test_missing_folder_fails(tmp_path):
    assert bench_times.main([str(tmp_path)]) == 1


def test_command_bench_timed_from_its_command_line(tmp_path, capsys):
    import os
    run = tmp_path / "spec" / "model" / "slow_cold"
    run.mkdir(parents=True)
    (run / "command.log.cmd").write_text("python3 benches/model_monte_carlo.py\n")
    (run / "command.log").write_text("trimmed_error_pct = 0.2\n")
    os.utime(run / "command.log.cmd", (1000, 1000))
    os.utime(run / "command.log", (1480, 1480))
    assert bench_times.main([str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "model            slow_cold                     480 s" in out
    assert "a simulated us" not in out


def test_command_bench_without_log(tmp_path, capsys):
    run = tmp_path / "spec" / "model" / "tt"
    run.mkdir(parents=True)
    (run / "command.log.cmd").write_text("python3 benches/model_monte_carlo.py\n")
    assert bench_times.main([str(tmp_path)]) == 0
    assert "no log" in capsys.readouterr().out
