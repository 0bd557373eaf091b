"""The spread of one figure over the mismatch samples of a sign-off run.

    python3 benches/post/spread.py RUN_DIR BENCH FIGURE

RUN_DIR is the folder that `signoff run` or `signoff sim` left (for example
build/signoff/habiq); each sample's post script wrote "FIGURE = value" into
RUN_DIR/spec/BENCH/<corner>_sample_<n>/post.log. Prints the samples' count,
mean, sigma and sigma/mean. A figure with no line is not printed; no sample, a
sample without the figure, or an unparsed value exits non-zero.
"""

from __future__ import annotations

import re
import sys
from pathlib import Path

import numpy as np


def sample_values(run_dir: Path, bench: str, figure: str) -> list[float]:
    logs = sorted((run_dir / "spec" / bench).glob("*_sample_*/post.log"))
    if not logs:
        raise ValueError(f"no sample of {bench} under {run_dir}")
    values = []
    for log in logs:
        found = [ln for ln in log.read_text().splitlines()
                 if re.match(rf"{re.escape(figure)}\s*=", ln)]
        if len(found) != 1:
            raise ValueError(f"{log}: {len(found)} lines of {figure}")
        values.append(float(found[0].split("=", 1)[1]))
    return values


def spread(values: list[float]) -> tuple[float, float, float]:
    """Mean, sample sigma (n - 1) and sigma/mean; at least two samples."""
    v = np.asarray(values, dtype=float)
    if v.size < 2 or not np.all(np.isfinite(v)):
        raise ValueError("need at least two finite samples")
    mean, sigma = float(v.mean()), float(v.std(ddof=1))
    if mean == 0:
        raise ValueError("mean is zero: sigma/mean has no meaning")
    return mean, sigma, sigma / mean


def main(argv: list[str]) -> int:
    if len(argv) != 3:
        print(__doc__.strip().splitlines()[2].strip(), file=sys.stderr)
        return 2
    try:
        values = sample_values(Path(argv[0]), argv[1], argv[2])
        mean, sigma, rel = spread(values)
    except (ValueError, OSError) as e:
        print(f"spread.py: {e}", file=sys.stderr)
        return 1
    print(f"{argv[1]}.{argv[2]} over {len(values)} samples: mean = {mean:.6g}, "
          f"sigma = {sigma:.6g}, sigma/mean = {100 * rel:.4g} %")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
