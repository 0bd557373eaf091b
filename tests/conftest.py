"""Shared test helpers: the project root and a checked ngspice run."""
import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches" / "post"))
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(Path(__file__).resolve().parent))


def run_ngspice(deck: Path, timeout: int = 300) -> str:
    """Run ngspice in batch on a deck; a missing ngspice, an error or a
    time-out fails the test (never a pass)."""
    exe = shutil.which("ngspice")
    assert exe, "ngspice is not on PATH"
    r = subprocess.run([exe, "-b", str(deck)], cwd=deck.parent, capture_output=True,
                       text=True, timeout=timeout)
    log = r.stdout + r.stderr
    assert r.returncode == 0, log[-3000:]
    assert "rror" not in log, log[-3000:]
    return log
