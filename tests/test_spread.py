"""benches/post/spread.py: the spread of a figure over mismatch samples."""
import numpy as np
import pytest

import spread


def write_samples(root, values, figure="iout_ua", bench="offset"):
    for k, v in enumerate(values, 1):
        d = root / "spec" / bench / f"tt_sample_{k}"
        d.mkdir(parents=True)
        (d / "post.log").write_text(f"vamp_mv = 300\n{figure} = {v}\n")


def test_known_spread(tmp_path, capsys):
    vals = [500.0, 510.0, 490.0, 505.0, 495.0]
    write_samples(tmp_path, vals)
    assert spread.main([str(tmp_path), "offset", "iout_ua"]) == 0
    out = capsys.readouterr().out
    want = np.std(vals, ddof=1) / np.mean(vals) * 100
    assert f"sigma/mean = {want:.4g} %" in out
    assert "over 5 samples" in out


def test_spread_is_not_fooled_by_scale_or_order():
    a = spread.spread([1.0, 2.0, 3.0])
    b = spread.spread([3.0, 1.0, 2.0])
    c = spread.spread([2.0, 4.0, 6.0])
    assert a == pytest.approx(b)
    assert a[2] == pytest.approx(c[2]) and c[1] == pytest.approx(2 * a[1])
    assert a[1] == pytest.approx(1.0)  # n - 1 sigma


def test_missing_or_garbled_samples_fail(tmp_path, capsys):
    assert spread.main([str(tmp_path), "offset", "iout_ua"]) == 1
    write_samples(tmp_path, [500.0, "abc"])
    assert spread.main([str(tmp_path), "offset", "iout_ua"]) == 1
    assert spread.main([str(tmp_path), "offset", "other_ua"]) == 1
    assert "=" not in capsys.readouterr().out.replace("sigma/mean", "")
    with pytest.raises(ValueError):
        spread.spread([1.0])
