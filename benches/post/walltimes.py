"""Wall time and whole-circuit microseconds of each bench in a sign-off run,
from the run folders it left.

    python3 benches/post/walltimes.py RUN_DIR [RUN_DIR ...]

For each RUN_DIR (e.g. build/signoff/habiq) every run folder
RUN_DIR/spec/BENCH/RUN holds run.log.cmd, written as the run starts, and
run.log, written to its end (post.log, where there is a post script, after
that); a command bench's folder holds command.log.cmd and command.log
instead. A planted fault reruns its benches in a copy, and their run folders
lie under RUN_DIR/faults/FAULT/run/spec/. A run's wall time is the last of the end
files' modification times less the start file's.

Whole-circuit microseconds: every run of a bench in WHOLE_BENCHES simulates
the whole circuit (coil, core, amplifier, bias block), and its deck (or the
model bench's script) prints `whole_us = N`, the simulated time up to its
transients' own last time points, summed over the run's transients. The
cost target counts these, faults' reruns included.

Prints one line a bench (the faults' reruns apart, under the fault's name):
the runs, their summed and longest wall time, their whole-circuit
microseconds; then the summed wall time of every run of every RUN_DIR and
the summed whole-circuit microseconds. With no more runs at once than cores,
the time sum is the simulations' CPU time. A folder with no run, a run
without its start or end file, or a whole-circuit run that printed no
whole_us (or printed it twice) exits non-zero: a figure that cannot be read
is not printed as zero.
"""

from __future__ import annotations

import re
import sys
from pathlib import Path

# benches whose runs simulate the whole circuit (signoff/habiq.toml,
# habiq_core.toml, habiq_top.toml); the others run one block
WHOLE_BENCHES = {"startup", "readout", "step", "stab", "offset", "model"}
WHOLE_US = re.compile(r"^\s*whole_us\s*=\s*([-+0-9.eE]+)\s*$")

PAIRS = (("run.log.cmd", ("run.log", "post.log")), ("command.log.cmd", ("command.log",)))


def run_seconds(run: Path) -> float:
    for start_name, end_names in PAIRS:
        start = run / start_name
        if start.is_file():
            ends = [run / n for n in end_names if (run / n).is_file()]
            if ends:
                return max(p.stat().st_mtime for p in ends) - start.stat().st_mtime
    raise ValueError(f"{run}: no start or end record")


def run_whole_us(run: Path) -> float:
    """The run's `whole_us` figure, from its log (run.log or command.log)."""
    for name in ("run.log", "command.log"):
        log = run / name
        if log.is_file():
            found = [float(m.group(1)) for m in map(WHOLE_US.match, log.read_text(errors="replace").splitlines()) if m]
            if len(found) != 1:
                raise ValueError(f"{log}: {len(found)} lines 'whole_us = N', one expected")
            if not found[0] > 0:
                raise ValueError(f"{log}: whole_us is not positive")
            return found[0]
    raise ValueError(f"{run}: no log to read whole_us from")


def runs_of(bench: Path) -> list[Path]:
    return [r for r in sorted(bench.iterdir()) if r.is_dir()]


def measure(bench: Path) -> tuple[list[float], float]:
    runs = runs_of(bench)
    secs = [run_seconds(r) for r in runs]
    us = sum(run_whole_us(r) for r in runs) if bench.name in WHOLE_BENCHES else 0.0
    return secs, us


def bench_times(run_dir: Path) -> dict[str, tuple[list[float], float]]:
    """BENCH -> (wall times of its runs, their whole-circuit microseconds)."""
    spec = run_dir / "spec"
    benches = sorted(p for p in spec.glob("*") if p.is_dir()) if spec.is_dir() else []
    out = {b.name: measure(b) for b in benches if runs_of(b)}
    if not out:
        raise ValueError(f"{run_dir}: no bench runs")
    return out


def fault_times(run_dir: Path) -> dict[str, tuple[list[float], float]]:
    """The faults' reruns: 'FAULT/BENCH' -> (wall times, whole-circuit
    microseconds) of its run folders, RUN_DIR/faults/FAULT/run/spec/BENCH/RUN.
    The fault's own folder holds the log of the whole rerun (run.log.cmd,
    run.log), which is not a simulation and is not counted."""
    out: dict[str, tuple[list[float], float]] = {}
    faults = run_dir / "faults"
    for fault in sorted(p for p in faults.iterdir() if p.is_dir()) if faults.is_dir() else []:
        spec = fault / "run" / "spec"
        for bench in sorted(p for p in spec.iterdir() if p.is_dir()) if spec.is_dir() else []:
            if runs_of(bench):
                out[f"{fault.name}/{bench.name}"] = measure(bench)
    return out


def main(argv: list[str]) -> int:
    if not argv:
        print("usage: walltimes.py RUN_DIR [RUN_DIR ...]", file=sys.stderr)
        return 2
    total, runs, whole = 0.0, 0, 0.0
    try:
        for d in argv:
            times = bench_times(Path(d))
            print(f"wall time by bench, {d}:")
            for name, (t, us) in list(times.items()) + [(f"fault {k}", v) for k, v in fault_times(Path(d)).items()]:
                w = f"  whole circuit {us:6.2f} us" if us else ""
                print(f"  {name:<12} {len(t):3d} runs  sum {sum(t):8.0f} s  longest {max(t):7.0f} s{w}")
                total, runs, whole = total + sum(t), runs + len(t), whole + us
    except (ValueError, OSError) as e:
        print(f"walltimes.py: {e}", file=sys.stderr)
        return 1
    print(f"summed run time of every simulation: {total:.0f} s over {runs} runs")
    print(f"whole-circuit simulation: {whole:.2f} us summed over every run (target at most 80)")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
