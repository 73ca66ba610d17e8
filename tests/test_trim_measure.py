import math

import numpy as np
import pytest
from scipy import integrate, optimize, signal

from afe.wave import RecordError, read_wrdata
from trim import measure
from conftest import CASES

A_DC = 0.98        # filter DC gain in the synthetic record
R_TRUE = 0.6931    # A(10 kHz)/A(DC) of the synthetic record
RAMP = 1e-6        # edge of the deck's PWL steps
FC = 9.8e3         # pole pair of the filter models, Q = 0.707
Q = 1 / math.sqrt(2)
K_LEVEL = 0.11     # rise of G per volt of |v|, V^-1
V_KNEE = 1e-3      # rounds K_LEVEL's law at zero, V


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


# FILTER MODELS
def stimulus(t, v_tone):
    """The trim deck's differential input: +V_DC, -V_DC, then the tone from 2 T_DC."""
    m = measure
    dc = np.interp(t, [0, m.T_DC, m.T_DC + RAMP, 2 * m.T_DC, 2 * m.T_DC + RAMP],
                   [m.V_DC, m.V_DC, -m.V_DC, -m.V_DC, 0.0])
    tone = v_tone * np.sin(2 * np.pi * m.F_TONE * (t - 2 * m.T_DC))
    return dc + np.where(t >= 2 * m.T_DC, tone, 0.0)


def r_small_signal():
    w = 2 * np.pi * FC
    _, h = signal.freqs([w * w], [1, w / Q, w * w], [0, 2 * np.pi * measure.F_TONE])
    return float(abs(h[1] / h[0]))


def pole_pair(t, v_tone):
    """Exact response of a linear pole pair at FC, settled at +V_DC when the record starts."""
    w = 2 * np.pi * FC
    model = signal.lti([w * w], [1, w / Q, w * w]).to_ss()
    x0 = np.linalg.solve(model.A, -model.B[:, 0] * measure.V_DC)
    _, y, _ = signal.lsim(model, stimulus(t, v_tone), t, X0=x0)
    return A_DC * y


def gm_c(t, v_tone):
    """The same pole pair as a two-integrator Gm-C loop whose G rises with |v|.

    K_LEVEL is fitted to the extracted lpf at ff_hot, code 9, where a transient with a 0.1 V
    tone read r 1.45% above the .ac ratio, one with a 10 mV tone 0.18% and one with 5 mV 0.08%.
    """
    w = 2 * np.pi * FC

    def g(v):
        return v * (1 + K_LEVEL * (np.sqrt(v * v + V_KNEE * V_KNEE) - V_KNEE))

    def slope(time, x):
        u = stimulus(np.array([time]), v_tone)[0]
        return [w * (g(u) - g(x[1])), w * (g(x[0]) - g(x[1]) / Q)]

    # start settled at +V_DC, then integrate between the PWL corners
    x = [optimize.brentq(lambda v: g(v) - g(measure.V_DC) / Q, -1, 1), measure.V_DC]
    edges = [0, measure.T_DC, measure.T_DC + RAMP, 2 * measure.T_DC, 2 * measure.T_DC + RAMP, t[-1]]
    out = np.empty_like(t)
    for start, stop in zip(edges[:-1], edges[1:]):
        solution = integrate.solve_ivp(slope, (start, stop), x, method="DOP853", rtol=1e-10,
                                       atol=1e-13, max_step=2e-6, dense_output=True)
        inside = (t >= start) & (t <= stop)
        out[inside] = solution.sol(t[inside])[1]
        x = solution.y[:, -1]
    return A_DC * out


# KNOWN ANSWERS
def test_pole_pair_reads_its_corner():
    t = np.linspace(0, measure.T_END, 20001)
    res = measure.measure_record(write("trim_pole_pair.txt", t, pole_pair(t, measure.V_TONE)))
    assert res["r"] == pytest.approx(r_small_signal(), rel=1e-3)
    assert res["a_dc"] == pytest.approx(A_DC, rel=1e-4)


def test_level_dependent_filter_reads_its_small_signal_corner():
    t = np.linspace(0, measure.T_END, 20001)
    res = measure.measure_record(write("trim_gm_c.txt", t, gm_c(t, measure.V_TONE)))
    assert res["r"] == pytest.approx(r_small_signal(), rel=3e-3)


def test_large_tone_reads_high(monkeypatch):
    """The bias of the former 0.1 V tone, on the same model: about 1.4% high."""
    monkeypatch.setattr(measure, "V_TONE", 0.1)
    t = np.linspace(0, measure.T_END, 20001)
    res = measure.measure_record(write("trim_gm_c_large.txt", t, gm_c(t, 0.1)))
    assert res["r"] / r_small_signal() - 1 > 0.01
