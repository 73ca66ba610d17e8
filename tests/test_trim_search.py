import math

import pytest

from trim.search import TrimError, search

THR = 1 / math.sqrt(2)


def table_crossing(n_cross, frac):
    """A monotonic r(N) of a filter whose fc = 10 kHz * (16 + N)/(16 + n_cross + frac):
    r is |H| of a Butterworth pair at 10 kHz."""
    def r(n):
        fc = (16 + n) / (16 + n_cross + frac)
        return 1 / math.sqrt(1 + fc ** -4)
    return r


class Counter:
    def __init__(self, fn):
        self.fn, self.calls = fn, []

    def __call__(self, code):
        self.calls.append(code)
        return self.fn(code)


@pytest.mark.parametrize("n_cross", [1, 5, 12, 16, 23, 29, 30])
def test_finds_crossing_in_six(n_cross):
    m = Counter(table_crossing(n_cross, 0.3))   # crossing 30% of the way to n_cross + 1
    code, _, count = search(m)
    assert code == n_cross
    assert count <= 6 and len(m.calls) == len(set(m.calls)) == count


@pytest.mark.parametrize("n_cross", [3, 16, 27])
def test_nearer_code_above(n_cross):
    code, _, _ = search(table_crossing(n_cross, 0.7))   # nearer to n_cross + 1
    assert code == n_cross + 1


def test_nearer_pick_both_ways_round_on_a_hand_table():
    # r = threshold * 10^(dB/20) around the crossing between 9 and 10
    base = {n: THR * 10 ** ((n - 9.5) * 0.2 / 20) for n in range(32)}
    lo = {**base, 9: THR * 10 ** (-0.05 / 20), 10: THR * 10 ** (0.15 / 20)}
    hi = {**base, 9: THR * 10 ** (-0.15 / 20), 10: THR * 10 ** (0.05 / 20)}
    assert search(lo.__getitem__)[0] == 9
    assert search(hi.__getitem__)[0] == 10


def test_never_crosses_low_fails():
    with pytest.raises(TrimError, match="below 10 kHz"):
        search(lambda n: 0.3 + 0.01 * n)


def test_never_crosses_high_fails():
    with pytest.raises(TrimError, match="above 10 kHz"):
        search(lambda n: 0.8 + 0.001 * n)


def test_rail_pick_fails():
    with pytest.raises(TrimError, match="rail"):
        search(table_crossing(0, 0.1))   # crossing just above code 0: nearest is 0


def test_rail_pick_fails_at_top():
    with pytest.raises(TrimError, match="rail"):
        search(table_crossing(30, 0.9))  # nearest is 31


@pytest.mark.parametrize("bad", [float("nan"), -0.5, 0.0, None])
def test_garbled_measurement_fails(bad):
    with pytest.raises(TrimError):
        search(lambda n: bad)


def test_non_monotonic_fails():
    vals = {16: 0.6, 24: 0.6, 28: 0.6, 30: 0.6, 31: 0.75}
    with pytest.raises(TrimError):
        search(lambda n: vals.get(n, 0.5))
