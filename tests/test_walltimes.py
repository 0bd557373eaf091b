"""benches/post/walltimes.py: each bench's wall time and whole-circuit
microseconds from its run folders."""
import os

import walltimes


def make_run(root, bench, run, start, end, post=None, log="x\n"):
    d = root / "spec" / bench / run
    d.mkdir(parents=True)
    for name, t in (("run.log.cmd", start), ("run.log", end), ("post.log", post)):
        if t is not None:
            (d / name).write_text(log if name == "run.log" else "x\n")
            os.utime(d / name, (t, t))
    return d


def test_known_times_sum_and_longest(tmp_path, capsys):
    make_run(tmp_path, "startup", "tt_rsh_200", 1000, 1600, post=1605, log="whole_us = 3.25\n")
    make_run(tmp_path, "startup", "ss_hot_rsh_200", 1000, 1900, log="a = 1\nwhole_us = 2.5\n")
    make_run(tmp_path, "bias_start", "tt", 1000, 1040)
    t = walltimes.bench_times(tmp_path)
    assert sorted(t["startup"][0]) == [605, 900] and t["bias_start"] == ([40], 0.0)
    assert t["startup"][1] == 5.75
    assert walltimes.main([str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "startup" in out and "sum     1505 s" in out and "longest     900 s" in out
    assert "whole circuit   5.75 us" in out
    assert "whole-circuit simulation: 5.75 us" in out


def test_whole_circuit_run_without_its_figure_fails(tmp_path, capsys):
    make_run(tmp_path, "stab", "tt_rsh_200", 1000, 1600, log="pm_deg = 80\n")
    assert walltimes.main([str(tmp_path)]) == 1
    assert "whole_us" in capsys.readouterr().err


def test_whole_circuit_figure_printed_twice_or_garbled_fails(tmp_path):
    make_run(tmp_path, "offset", "tt_s1", 1000, 1100, log="whole_us = 1\nwhole_us = 1\n")
    assert walltimes.main([str(tmp_path)]) == 1
    make_run(tmp_path, "readout", "tt", 1000, 1100, log="whole_us = 0\n")
    assert walltimes.main([str(tmp_path)]) == 1


def test_missing_records_fail(tmp_path, capsys):
    assert walltimes.main([str(tmp_path)]) == 1
    make_run(tmp_path, "readout", "tt", 1000, None)
    assert walltimes.main([str(tmp_path)]) == 1
    assert "runs" not in capsys.readouterr().out


def test_command_bench_records(tmp_path):
    d = tmp_path / "spec" / "model" / "tt"
    d.mkdir(parents=True)
    for name, t in (("command.log.cmd", 1000), ("command.log", 1420)):
        (d / name).write_text("whole_us = 1.8\n")
        os.utime(d / name, (t, t))
    assert walltimes.bench_times(tmp_path) == {"model": ([420], 1.8)}
    os.remove(d / "command.log")
    assert walltimes.main([str(tmp_path)]) == 1


def test_fault_reruns_and_the_total(tmp_path, capsys):
    make_run(tmp_path, "readout", "tt", 1000, 1500, log="whole_us = 6\n")
    f = tmp_path / "faults" / "mirror_units"
    d = f / "run" / "spec" / "model" / "ss_hot"
    d.mkdir(parents=True)
    for name, t in (("command.log.cmd", 2000), ("command.log", 2300)):
        (d / name).write_text("whole_us = 1.5\n")
        os.utime(d / name, (t, t))
    # the fault's own log of the whole rerun: not a simulation, not counted
    for name, t in (("run.log.cmd", 1990), ("run.log", 2310)):
        (f / name).write_text("whole_us = 100\n")
        os.utime(f / name, (t, t))
    assert walltimes.fault_times(tmp_path) == {"mirror_units/model": ([300], 1.5)}
    assert walltimes.main([str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "fault mirror_units/model" in out
    assert "summed run time of every simulation: 800 s over 2 runs" in out
    assert "whole-circuit simulation: 7.50 us" in out
    os.remove(d / "command.log")
    assert walltimes.main([str(tmp_path)]) == 1
