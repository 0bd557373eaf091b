"""benches/noise_pwl.py and the file it generates, benches/startup_noise.sp."""
import re
import sys

import numpy as np

from conftest import ROOT

sys.path.insert(0, str(ROOT / "benches"))
import noise_pwl  # noqa: E402


def test_committed_file_is_the_generators_output():
    assert (ROOT / "benches" / "startup_noise.sp").read_text() == noise_pwl.deck_text()


def test_unit_gaussian_every_167_ps_then_zero():
    pts = noise_pwl.waveform()
    t = np.array([p[0] for p in pts])
    v = np.array([p[1] for p in pts])
    assert np.all(np.diff(t) == noise_pwl.STEP_PS)
    assert t[-2] <= noise_pwl.NOISE_END_PS < t[-1] and v[-1] == 0.0
    assert abs(np.mean(v[:-1])) < 0.03 and abs(np.std(v[:-1]) - 1) < 0.03
    # it outlasts the start-up row's 2 us limit after the enable edge at 0.1 us
    assert noise_pwl.NOISE_END_PS * 1e-12 > 0.1e-6 + 2e-6


def test_start_up_run_reads_it_in_and_scales_it():
    text = (ROOT / "benches" / "startup_circuit.sp").read_text()
    assert "$ROOT/benches/startup_noise.sp" in text
    assert re.search(r"^Bnoise\s+tp\s+tn\s+i\s*=\s*\{sqrt\(4\*1\.380649e-23\*300\*\(1\.63e-3\+1/rsh\)\*3e9\)\}\*v\(nzu\)\s*$",
                     text, re.M)
    assert not re.search(r"^[^*].*trrandom", text, re.M)
