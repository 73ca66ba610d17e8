from pathlib import Path

import numpy as np


class RecordError(RuntimeError):
    """A record that is missing, empty, truncated or garbled."""


def read_wrdata(path, columns, t_end=None):
    """Read an ngspice `wrdata` file of `columns` (time, value) pairs.

    wrdata writes, for each vector, its scale and its value: 2*columns numbers a line,
    with the same time in every even column. Returns (t, values) with values of shape
    (columns, n). With t_end, the record must reach t_end (less 0.1%), or it is truncated.
    """
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no record")
    rows = []
    for k, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 2 * columns:
            raise RecordError(f"{path}:{k}: {len(fields)} fields, expected {2 * columns}")
        try:
            row = [float(x) for x in fields]
        except ValueError as err:
            raise RecordError(f"{path}:{k}: not a number ({err})") from None
        rows.append(row)
    if len(rows) < 3:
        raise RecordError(f"{path}: empty record ({len(rows)} lines)")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise RecordError(f"{path}: record holds nan or inf")
    t = data[:, 0]
    if np.any(np.diff(t) < 0):
        raise RecordError(f"{path}: time runs backwards")
    for c in range(1, columns):
        if not np.allclose(data[:, 2 * c], t, rtol=0, atol=1e-15 + 1e-9 * abs(t[-1])):
            raise RecordError(f"{path}: column {c} has another time scale")
    if t_end is not None and t[-1] < t_end * (1 - 1e-3):
        raise RecordError(f"{path}: truncated at {t[-1]:.6g} s, expected {t_end:.6g} s")
    return t, data[:, 1::2].T


def _check_window(t, t0, t1):
    """The number of samples in [t0, t1]; a window outside the record or nearly empty fails."""
    if t0 < t[0] - 1e-15 or t1 > t[-1] * (1 + 1e-9):
        raise RecordError(f"window {t0:.6g}..{t1:.6g} s outside the record {t[0]:.6g}..{t[-1]:.6g} s")
    inside = np.count_nonzero((t >= t0) & (t <= t1))
    if inside < 8:
        raise RecordError(f"window {t0:.6g}..{t1:.6g} s holds only {inside} samples")
    return inside


def _uniform(t, v, t0, t1, n=None):
    """Samples of v on a uniform grid over [t0, t1) (ngspice steps are not uniform)."""
    inside = _check_window(t, t0, t1)
    n = n or max(4096, 4 * inside)
    grid = t0 + (t1 - t0) * np.arange(n) / n
    return grid, np.interp(grid, t, v)


def window_mean(t, v, t0, t1):
    """Mean of v over [t0, t1): choose the window as whole periods of any ripple.

    The integral of the piecewise-linear record (trapezoids on ngspice's own time points,
    with v interpolated at t0 and t1) over exactly t1 - t0. Taking the points that fall
    inside the window and dividing by their own span instead leaves out up to a step at
    each end: on a chopped square wave of +-67 mV with 100 ns steps that moved a 25 us mean
    by 0.4 mV.
    """
    _check_window(t, t0, t1)
    inside = (t > t0) & (t < t1)
    tt = np.concatenate(([t0], t[inside], [t1]))
    vv = np.concatenate(([np.interp(t0, t, v)], v[inside], [np.interp(t1, t, v)]))
    return float(np.sum((vv[1:] + vv[:-1]) * np.diff(tt)) / 2 / (t1 - t0))


def tone(t, v, freq, t0, periods):
    """Amplitude and phase of the tone at freq, fitted over whole periods from t0.

    Least squares on a*cos + b*sin + c over `periods` whole periods, so a DC offset or a
    slow level does not enter the amplitude. Returns (amplitude, phase in rad); the
    amplitude is a magnitude, so a sign flip of v shows as a phase of pi.
    """
    t1 = t0 + periods / freq
    g, u = _uniform(t, v, t0, t1)
    w = 2 * np.pi * freq * g
    basis = np.column_stack([np.cos(w), np.sin(w), np.ones_like(w)])
    (a, b, _), *_ = np.linalg.lstsq(basis, u, rcond=None)
    return float(np.hypot(a, b)), float(np.arctan2(-b, a))


def settle_time(t, v, t_step, target, band):
    """Time after t_step until v stays within band of target (to the end of the record).

    Returns the time of the last sample outside the band, less t_step, or 0 if none is.
    A record that ends outside the band never settled: returns inf.
    """
    after = t >= t_step
    if np.count_nonzero(after) < 8:
        raise RecordError("record ends before the step")
    ta, va = t[after], v[after]
    outside = np.abs(va - target) > band
    if outside[-1]:
        return float("inf")
    if not outside.any():
        return 0.0
    last = np.nonzero(outside)[0][-1]
    return float(ta[last + 1] - t_step)


def ripple_pp(t, v, period, t0, t1):
    """Peak-to-peak of v less its one-period running mean, over [t0, t1).

    The running mean over one whole period is centred on each sample, so it holds the slow
    level (a settling tail, a drift) and none of the ripple at that period or its harmonics;
    what is left is the ripple alone. The record must reach half a period before t0 and
    after t1.
    """
    steps = 400                                   # samples a period
    lo, hi = t0 - period / 2, t1 + period / 2
    n = int(round((hi - lo) / period * steps))
    g, u = _uniform(t, v, lo, hi, n)
    c = np.concatenate(([0.0], np.cumsum(u)))
    mean = (c[steps:] - c[:-steps]) / steps        # mean of u[i:i+steps]
    centre = g[: len(mean)] + period / 2
    keep = (centre >= t0) & (centre < t1)
    if np.count_nonzero(keep) < steps:
        raise RecordError(f"window {t0:.6g}..{t1:.6g} s is shorter than one period")
    rest = u[steps // 2: steps // 2 + len(mean)][keep] - mean[keep]
    return float(np.ptp(rest))
