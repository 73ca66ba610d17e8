import math

import numpy as np
import pytest

from afe.wave import RecordError, read_wrdata
from trim import measure
from conftest import CASES

A_DC = 0.98        # filter DC gain in the synthetic record
R_TRUE = 0.6931    # A(10 kHz)/A(DC) of the synthetic record


def synth(r=R_TRUE, a_dc=A_DC, offset=0.0, sign=1.0, n=60001):
    """The lpf output a perfect trim measurement would see: +V, -V, then the tone."""
    t = np.linspace(0, measure.T_END, n)
    v = np.where(t < measure.T_DC, measure.V_DC, -measure.V_DC) * a_dc
    tone = t >= 2 * measure.T_DC
    v = np.where(tone, r * a_dc * measure.V_TONE *
                 np.sin(2 * np.pi * measure.F_TONE * (t - 2 * measure.T_DC) - 1.1), v)
    return t, sign * v + offset


def write(name, t, v, fmt="{:.9e}"):
    CASES.mkdir(exist_ok=True)
    path = CASES / name
    path.write_text("".join(f"{fmt.format(a)} {fmt.format(b)}\n" for a, b in zip(t, v)))
    return path


def test_known_ratio_within_0p1_percent():
    res = measure.measure_record(write("trim_known.txt", *synth()))
    assert res["r"] == pytest.approx(R_TRUE, rel=1e-3)
    assert res["a_dc"] == pytest.approx(A_DC, rel=1e-3)


def test_factor_of_two_in_tone_is_seen():
    res = measure.measure_record(write("trim_double.txt", *synth(r=2 * R_TRUE)))
    assert res["r"] == pytest.approx(2 * R_TRUE, rel=1e-3)


def test_factor_of_two_in_dc_is_seen():
    res = measure.measure_record(write("trim_halfdc.txt", *synth(a_dc=A_DC / 2)))
    assert res["a_dc"] == pytest.approx(A_DC / 2, rel=1e-3)
    assert res["r"] == pytest.approx(R_TRUE, rel=1e-3)


def test_swapped_sign_fails():
    with pytest.raises(RecordError, match="sign"):
        measure.measure_record(write("trim_inverted.txt", *synth(sign=-1.0)))


def test_output_offset_drops_out():
    res = measure.measure_record(write("trim_offset.txt", *synth(offset=0.020)))
    assert res["r"] == pytest.approx(R_TRUE, rel=1e-3)
    assert res["offset"] == pytest.approx(0.020, abs=1e-5)


def test_nonuniform_steps():
    t, v = synth(n=80001)
    keep = np.sort(np.random.default_rng(7).choice(t.size, 30000, replace=False))
    keep[0], keep[-1] = 0, t.size - 1
    res = measure.measure_record(write("trim_nonuniform.txt", t[keep], v[keep]))
    assert res["r"] == pytest.approx(R_TRUE, rel=1e-3)


def test_missing_record_fails():
    with pytest.raises(RecordError, match="no record"):
        measure.measure_record(CASES / "trim_does_not_exist.txt")


def test_empty_record_fails():
    with pytest.raises(RecordError, match="empty"):
        measure.measure_record(write("trim_empty.txt", [], []))


def test_truncated_record_fails():
    t, v = synth()
    cut = t < 0.8 * measure.T_END
    with pytest.raises(RecordError, match="truncated"):
        measure.measure_record(write("trim_truncated.txt", t[cut], v[cut]))


def test_non_numeric_record_fails():
    path = write("trim_garbled.txt", *synth(n=2001))
    lines = path.read_text().splitlines()
    lines[500] = "1.0e-04 nan(0x7ff)"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(RecordError):
        measure.measure_record(path)


def test_wrong_column_count_fails():
    path = write("trim_columns.txt", *synth(n=2001))
    lines = path.read_text().splitlines()
    lines[10] += " 0.5"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(RecordError, match="fields"):
        read_wrdata(path, 1)


def test_threshold_is_minus_3db():
    assert 20 * math.log10(measure.THRESHOLD) == pytest.approx(-3.0103, abs=1e-4)


def test_output_offset_gives_the_same_code():
    """R6: a 20 mV output offset on every record leaves the trimmed code unchanged."""
    from trim.search import search

    def r_true(n):   # a Butterworth pair whose corner crosses 10 kHz between codes 13 and 14
        fc = (16 + n) / (16 + 13.4)
        return 1 / math.sqrt(1 + fc ** -4)

    def by_records(offset):
        def measure_code(n):
            path = write(f"trim_code{n}_off{int(offset * 1e3)}.txt",
                         *synth(r=r_true(n), offset=offset, n=20001))
            return measure.measure_record(path)["r"]
        return search(measure_code)

    clean, _, count_clean = by_records(0.0)
    shifted, _, count_shifted = by_records(0.020)
    assert clean == shifted == 13
    assert count_clean == count_shifted <= 6
