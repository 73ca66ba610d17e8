import sys

import numpy as np
import pytest

from afe.wave import RecordError, ripple_pp
from conftest import ROOT

sys.path.insert(0, str(ROOT / "benches"))
import ripple_post  # noqa: E402

T = 5e-6


def triangle(t, pp):
    """A 200 kHz triangle of peak-to-peak pp, zero mean."""
    phase = (t / T) % 1.0
    return pp * (2 * np.abs(phase - 0.5) - 0.5)


def record(pp=0.3e-3, tail=12e-3, tau=22e-6, t_end=80e-6, n=160001):
    t = np.linspace(0, t_end, n)
    settling = tail * np.exp(-t / tau) * np.cos(2 * np.pi * 7e3 * t)
    return t, 1e-3 + settling + triangle(t, pp)


def test_triangle_under_a_settling_tail():
    pp, drift = ripple_post.ripple_figures(*record())
    assert pp == pytest.approx(0.3e-3, rel=0.03)
    assert abs(drift) > 0.1e-3            # the tail is there, and left out of pp


def test_tail_alone_reads_near_zero():
    pp, _ = ripple_post.ripple_figures(*record(pp=0.0))
    assert pp < 0.02e-3


def test_factor_of_two_is_seen():
    pp1, _ = ripple_post.ripple_figures(*record(pp=0.3e-3))
    pp2, _ = ripple_post.ripple_figures(*record(pp=0.6e-3))
    assert pp2 / pp1 == pytest.approx(2.0, rel=0.03)


def test_square_wave_peak_to_peak():
    t = np.linspace(0, 80e-6, 160001)
    v = 2e-3 * np.sign(np.sin(2 * np.pi * t / T + 0.3))
    assert ripple_pp(t, v, T, 50e-6, 70e-6) == pytest.approx(4e-3, rel=0.01)


def test_window_outside_record_fails():
    t, v = record(t_end=20e-6, n=40001)
    with pytest.raises(RecordError):
        ripple_pp(t, v, T, 10e-6, 20e-6)


def test_missing_record_fails(tmp_path):
    with pytest.raises(RecordError):
        ripple_post.main(tmp_path)


def test_garbled_record_fails(tmp_path):
    (tmp_path / "ripple_out.txt").write_text("0 0\n1e-6 x\n2e-6 0\n3e-6 0\n")
    with pytest.raises(RecordError):
        ripple_post.main(tmp_path)


def test_truncated_record_fails(tmp_path):
    t, v = record(t_end=40e-6, n=80001)
    np.savetxt(tmp_path / "ripple_out.txt", np.column_stack([t, v]))
    with pytest.raises(RecordError):
        ripple_post.main(tmp_path)
