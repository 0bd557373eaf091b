"""Wall time of each bench in a sign-off run, from the run folders it left.

    python3 benches/post/walltimes.py RUN_DIR [RUN_DIR ...]

For each RUN_DIR (e.g. build/signoff/habiq) every run folder
RUN_DIR/spec/BENCH/RUN holds run.log.cmd, written as the run starts, and
run.log, written to its end (post.log, where there is a post script, after
that); a command bench's folder holds command.log.cmd and command.log
instead. A planted fault reruns its benches in a copy, and their run folders
lie under RUN_DIR/faults/FAULT/run/spec/. A run's wall time is the last of the end
files' modification times less the start file's. Prints one line a bench
(the faults' reruns apart, under the fault's name): the runs, their summed
and longest wall time; then the summed wall time of every run of every
RUN_DIR. With no more runs at once than cores, that sum is the simulations'
CPU time. A folder with no run, or a run without its start or end file,
exits non-zero: a time that cannot be read is not printed as zero.
"""

from __future__ import annotations

import sys
from pathlib import Path


def run_seconds(run: Path) -> float:
    for start_name, end_names in (("run.log.cmd", ("run.log", "post.log")),
                                  ("command.log.cmd", ("command.log",))):
        start = run / start_name
        if start.is_file():
            ends = [run / n for n in end_names if (run / n).is_file()]
            if ends:
                return max(p.stat().st_mtime for p in ends) - start.stat().st_mtime
    raise ValueError(f"{run}: no start or end record")


def bench_times(run_dir: Path) -> dict[str, list[float]]:
    spec = run_dir / "spec"
    benches = sorted(p for p in spec.glob("*") if p.is_dir()) if spec.is_dir() else []
    out = {b.name: [run_seconds(r) for r in sorted(b.iterdir()) if r.is_dir()] for b in benches}
    out = {k: v for k, v in out.items() if v}
    if not out:
        raise ValueError(f"{run_dir}: no bench runs")
    return out


def fault_times(run_dir: Path) -> dict[str, list[float]]:
    """The faults' reruns: 'FAULT/BENCH' -> wall times of its run folders,
    RUN_DIR/faults/FAULT/run/spec/BENCH/RUN. The fault's own folder holds
    the log of the whole rerun (run.log.cmd, run.log), which is not a
    simulation and is not counted."""
    out: dict[str, list[float]] = {}
    faults = run_dir / "faults"
    for fault in sorted(p for p in faults.iterdir() if p.is_dir()) if faults.is_dir() else []:
        spec = fault / "run" / "spec"
        for bench in sorted(p for p in spec.iterdir() if p.is_dir()) if spec.is_dir() else []:
            runs = [r for r in sorted(bench.iterdir()) if r.is_dir()]
            if runs:
                out[f"{fault.name}/{bench.name}"] = [run_seconds(r) for r in runs]
    return out


def main(argv: list[str]) -> int:
    if not argv:
        print("usage: walltimes.py RUN_DIR [RUN_DIR ...]", file=sys.stderr)
        return 2
    total, runs = 0.0, 0
    try:
        for d in argv:
            times = bench_times(Path(d))
            print(f"wall time by bench, {d}:")
            for name, t in list(times.items()) + [(f"fault {k}", v) for k, v in fault_times(Path(d)).items()]:
                print(f"  {name:<12} {len(t):3d} runs  sum {sum(t):8.0f} s  longest {max(t):7.0f} s")
                total, runs = total + sum(t), runs + len(t)
    except (ValueError, OSError) as e:
        print(f"walltimes.py: {e}", file=sys.stderr)
        return 1
    print(f"summed run time of every simulation: {total:.0f} s over {runs} runs")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
