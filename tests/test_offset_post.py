import sys

import numpy as np
import pytest

from afe.wave import RecordError, read_wrdata, window_mean
from conftest import ROOT

sys.path.insert(0, str(ROOT / "benches"))
import offset_post  # noqa: E402

T = 5e-6
GAIN = 24.5


def chopped(vos, amp=67e-3, duty=0.503, t_end=45e-6, dt=100e-9, edge=2e-9, shift=0.27e-6):
    """The amplified OTA offset chopped into a +-amp square wave (high for duty of a period)
    plus GAIN * vos, on a grid like ngspice's: dt steps, shifted off the window's ends, with
    fine points at each edge."""
    t = np.arange(shift, t_end, dt)
    edges = []
    for k in range(int(t_end / T) + 1):
        for e in (k * T + 1.27e-6, k * T + 1.27e-6 + duty * T):
            edges += [e, e + edge]
    t = np.unique(np.concatenate(([0.0, t_end], t, [e for e in edges if e < t_end])))
    phase = ((t - 1.27e-6 - edge / 2) / T) % 1.0    # each edge a ramp from e to e + edge
    sq = np.where(phase < duty, amp, -amp)
    # the mean of a +-amp square wave of that duty is amp * (2 duty - 1); the known offset
    # is what is left once the duty's share is taken out
    return t, sq - amp * (2 * duty - 1) + GAIN * vos


@pytest.mark.parametrize("vos", [-17.44e-6, 0.0, 5e-6])
def test_known_offset_under_a_square_wave(vos):
    got, drift = offset_post.offset_figures(*chopped(vos))
    assert got == pytest.approx(vos, abs=0.2e-6)
    assert abs(drift) < 0.2e-6


def test_points_inside_the_window_are_not_enough():
    """The mean of the points inside the window over their own span misses up to a step at
    each end; on this record it is off by more than the offset's own size."""
    t, v = chopped(-17.44e-6)
    inside = (t >= 20e-6) & (t <= 45e-6)
    ti, vi = t[inside], v[inside]
    naive = np.sum((vi[1:] + vi[:-1]) * np.diff(ti)) / 2 / (ti[-1] - ti[0]) / GAIN
    assert abs(naive - (-17.44e-6)) > 5e-6
    assert window_mean(t, v, 20e-6, 45e-6) / GAIN == pytest.approx(-17.44e-6, abs=0.2e-6)


def test_sign_and_factor_of_two():
    a, _ = offset_post.offset_figures(*chopped(10e-6))
    b, _ = offset_post.offset_figures(*chopped(-20e-6))
    assert a > 0 > b
    assert b / a == pytest.approx(-2, rel=0.05)


def test_drift_is_reported():
    t, v = chopped(0.0)
    v = v + GAIN * 8e-6 * np.exp(-t / 15e-6)       # a settling tail in the first periods
    _, drift = offset_post.offset_figures(t, v)
    assert drift > 0.5e-6


def test_short_record_fails(tmp_path):
    t, v = chopped(0.0, t_end=40e-6)
    np.savetxt(tmp_path / "offset_out.txt", np.column_stack([t, v]))
    with pytest.raises(RecordError):
        offset_post.main(tmp_path)


def test_garbled_record_fails(tmp_path):
    (tmp_path / "offset_out.txt").write_text("0 1\n1e-6 x\n2e-6 3\n3e-6 4\n")
    with pytest.raises(RecordError):
        offset_post.main(tmp_path)


def test_missing_record_fails(tmp_path):
    with pytest.raises(RecordError):
        read_wrdata(tmp_path / "offset_out.txt", 1)
