import struct
import sys
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline
from scipy.optimize import least_squares

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from afe.wave import RecordError, read_wrdata, window_mean  # noqa: E402

CODES = 32
# Word addresses of the parameter file; model/bridge_afe.sv reads the same layout.
SCALARS = ("a", "a3", "vos", "s", "vres", "c3", "c5", "c7",             # words 0 to 15
           "c3_g4", "c5_g4", "c7_g4", "c3_g2", "c5_g2", "c7_g2", "tau3_gate", "tau5_gate")
W_F0, W_Q, W_H0 = 0x10, 0x30, 0x50                        # 32 words each, one a code
W_END, END_MARK = 0x70, "0123456789abcdef"                # a truncated file has no end mark
UNITS = {"a": "V/V", "a3": "V/V^3", "vos": "V", "s": "", "vres": "V",
         "c3": "1/V^2", "c5": "1/V^4", "c7": "1/V^6", "c3_g4": "1/V^2", "c5_g4": "1/V^4",
         "c7_g4": "1/V^6", "c3_g2": "1/V^2", "c5_g2": "1/V^4", "c7_g2": "1/V^6",
         "tau3_gate": "s/V^2", "tau5_gate": "s/V^4"}


def _vectors(x, y, least):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape:
        raise RecordError(f"sweep of {x.shape} points against {y.shape} values")
    if x.size < least:
        raise RecordError(f"sweep of {x.size} points, at least {least} needed")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise RecordError("sweep holds nan or inf")
    if not (x.min() < 0 < x.max()):
        raise RecordError(f"sweep {x.min():.4g} to {x.max():.4g} does not span both signs")
    return x, y


def poly_fit(x, y, order, tol):
    """Coefficients k0..k_order (increasing powers) of a least-squares polynomial.

    Even powers are fitted too, so that they do not lean on the odd ones. A point further
    than tol times the largest |y| from the fit (a sweep point that converged elsewhere)
    fails the fit.
    """
    x, y = _vectors(x, y, order + 4)
    basis = np.vander(x, order + 1, increasing=True)
    k, *_ = np.linalg.lstsq(basis, y, rcond=None)
    rest = y - basis @ k
    worst = int(np.argmax(np.abs(rest)))
    scale = np.max(np.abs(y))
    if scale == 0 or abs(rest[worst]) > tol * scale:
        raise RecordError(f"sweep is not smooth: {rest[worst]:.3g} off the fit at x = "
                          f"{x[worst]:.4g} (tolerance {tol * scale:.3g})")
    return k


def amplifier(x, vo, tol=1e-3):
    """A, a3 and vos of vo = A (x + vos) + a3 (x + vos)^3 (x the bridge's signal).

    tol 1e-3 of full scale: the chain's fifth-order rest at +-10.5 mV reached 2.6e-4 (ff_hot),
    and a point that converged elsewhere was 4.4e-2 off (-16.7 mV at 0.38 V).
    """
    k = poly_fit(x, vo, 3, tol)
    if k[1] <= 0:
        raise RecordError(f"gain {k[1]:.4g}: the output does not follow the input's sign")
    return {"a": float(k[1]), "a3": float(k[3]), "vos": float(k[0] / k[1])}


def gm_law(x, i, swing=None, order=7, tol=2e-3):
    """G, c3, c5 and c7 of i = G x (1 + c3 x^2 + c5 x^4 + c7 x^6), x the differential input.

    With swing, the law is fitted as a tone of that amplitude sees it: the sweep is read through
    a cubic spline at swing sin(theta), theta uniform over a period, so that the fit's harmonics
    up to `order` are the sweep's own (G1 at tt: the same septic fitted over +-0.2 V with every
    point alike missed HD3 by 1.4 dB and HD5 by 0.4 dB). The sweep must reach past the swing,
    and its points up to one step beyond it must lie on one smooth curve (tol). Order 5 leaves
    c7 at 0.
    """
    x, i = _vectors(x, i, order + 4)
    if swing is not None:
        if np.any(np.diff(x) <= 0):
            raise RecordError("sweep not in rising order")
        step = float(np.max(np.diff(x)))
        if not (x.min() <= -swing and swing <= x.max()):
            raise RecordError(f"sweep {x.min():.4g} to {x.max():.4g} V short of the swing {swing:.4g} V")
        near = np.abs(x) <= swing + step + 1e-12
        poly_fit(x[near], i[near], order, tol)
        theta = 2 * np.pi * (np.arange(256) + 0.5) / 256
        x, i = swing * np.sin(theta), CubicSpline(x, i)(swing * np.sin(theta))
    k = poly_fit(x, i, order, tol)
    if k[1] <= 0:
        raise RecordError(f"transconductance {k[1]:.4g}: the current does not follow the input")
    return {"g": float(k[1]), "c3": float(k[3] / k[1]), "c5": float(k[5] / k[1]),
            "c7": float(k[7] / k[1]) if order >= 7 else 0.0}


def charge_law(x, c, swing=None, tol=2e-3):
    """C0, c3 and c5 of the charge q = C0 x (1 + c3 x^2 + c5 x^4), from its capacitance dq/dx.

    The charge is the integral of a cubic spline through c, fitted as gm_law fits a current: the
    capacitance of a gm_cell's gates has a cusp at 0 V that no even polynomial in x follows.
    """
    x = np.asarray(x, dtype=float)
    c = np.asarray(c, dtype=float)
    if x.shape != c.shape or np.any(np.diff(x) <= 0):
        raise RecordError("capacitance sweep not in rising order")
    if np.any(c <= 0):
        raise RecordError(f"capacitance {c.min():.4g} F: not a capacitor")
    charge = CubicSpline(x, c).antiderivative()
    law = gm_law(x, charge(x) - charge(0.0), swing, 5, tol)
    return {"c0": law["g"], "c3": law["c3"], "c5": law["c5"]}


def biquad_fc(f0, q):
    """-3 dB frequency of a second-order low-pass of natural frequency f0 and quality Q."""
    a = 1 - 1 / (2 * q * q)
    return f0 * np.sqrt(a + np.sqrt(a * a + 1))


def corner_interp(f, mag):
    """-3 dB frequency from |H| at the lowest frequency, log-interpolated between points."""
    h0 = mag[0]
    below = np.nonzero(mag < h0 / np.sqrt(2))[0]
    if h0 <= 0 or below.size == 0 or below[0] == 0:
        raise RecordError("the response does not cross -3 dB inside the swept range")
    k = below[0]
    lf, lm = np.log(f[k - 1:k + 1]), np.log(mag[k - 1:k + 1])
    return float(np.exp(lf[0] + (np.log(h0 / np.sqrt(2)) - lm[0]) * (lf[1] - lf[0]) / (lm[1] - lm[0])))


def biquad(f, mag, span=3.0, tol=0.01):
    """H0, f0, Q of the second-order low-pass that fits |H| up to span times the -3 dB point.

    Least squares on log |H|, so every frequency weighs alike; the filter's parasitic poles
    far above fc stay outside the span. fc is the fitted pair's, fc_interp the record's own.
    """
    f = np.asarray(f, dtype=float)
    mag = np.asarray(mag, dtype=float)
    if f.ndim != 1 or f.shape != mag.shape or f.size < 10:
        raise RecordError(f"frequency response of {f.size} points")
    if not (np.all(np.isfinite(mag)) and np.all(mag > 0) and np.all(np.diff(f) > 0)):
        raise RecordError("frequency response holds a non-positive, nan or unordered point")
    fc0 = corner_interp(f, mag)
    sel = f <= span * fc0
    if f[0] > fc0 / 5 or np.count_nonzero(f < fc0) < 6 or np.count_nonzero(sel & (f > fc0)) < 3:
        raise RecordError(f"the sweep {f[0]:.4g} to {f[-1]:.4g} Hz does not frame fc {fc0:.4g} Hz")
    fs, lm = f[sel], np.log(mag[sel])

    def misfit(p):
        h0, f0, q = p
        x = fs / f0
        return np.log(h0) - 0.5 * np.log((1 - x * x) ** 2 + (x / q) ** 2) - lm

    res = least_squares(misfit, [mag[0], fc0, 1 / np.sqrt(2)],
                        bounds=([0, fc0 / 10, 0.1], [np.inf, fc0 * 10, 10]))
    h0, f0, q = (float(v) for v in res.x)
    worst = float(np.max(np.abs(res.fun)))
    if not res.success or worst > tol:
        raise RecordError(f"no second-order low-pass fits the response within {tol:.0%} "
                          f"(worst {worst:.3g} in log |H|)")
    fc = float(biquad_fc(f0, q))
    if abs(fc / fc0 - 1) > 0.01:
        raise RecordError(f"the fitted pair's fc {fc:.5g} Hz is off the record's {fc0:.5g} Hz")
    return {"h0": h0, "f0": f0, "q": q, "fc": fc, "fc_interp": fc0, "misfit": worst}


def read_ac(path, f_stop):
    """(f, |H|) from an ngspice wrdata record of one magnitude; it must reach f_stop."""
    f, (mag,) = read_wrdata(path, 1, t_end=f_stop)
    return f, mag


def chopped(t, v, clk, t0, t1, threshold):
    """Mean of a chopped record over [t0, t1), and half of phase A's mean less phase B's.

    Phase A is clk above threshold. The window should be whole clock periods; the phases are
    weighed on a uniform grid, each by its own time.
    """
    mean = window_mean(t, v, t0, t1)
    grid = t0 + (t1 - t0) * np.arange(20000) / 20000
    vu = np.interp(grid, t, v)
    in_a = np.interp(grid, t, clk) > threshold
    share = np.count_nonzero(in_a) / grid.size
    if not 0.4 < share < 0.6:
        raise RecordError(f"clock high for {share:.1%} of the window: not a chopped record")
    return mean, float((vu[in_a].mean() - vu[~in_a].mean()) / 2)


def tone_harmonics(t, v, freq, t0, periods, harmonics=10, per_period=1024):
    """Amplitude of the tone at freq, and of harmonics 2 to `harmonics` over it, from `periods`
    whole periods from t0.

    The record is resampled on per_period points a period and transformed whole (no window:
    the periods are whole).
    """
    t = np.asarray(t, dtype=float)
    t1 = t0 + periods / freq
    if t0 < t[0] or t1 > t[-1] * (1 + 1e-9):
        raise RecordError(f"window {t0:.6g}..{t1:.6g} s outside the record {t[0]:.6g}..{t[-1]:.6g} s")
    inside = np.count_nonzero((t >= t0) & (t <= t1))
    if inside < 64 * periods:
        raise RecordError(f"{inside} samples over {periods} periods: too coarse for harmonics")
    n = periods * per_period
    u = np.interp(t0 + np.arange(n) / (per_period * freq), t, v)
    spec = np.abs(np.fft.rfft(u - u.mean()))
    fund = spec[periods]
    harm = spec[[periods * h for h in range(2, harmonics + 1)]]
    if fund <= 0 or not np.all(np.isfinite(spec)):
        raise RecordError("no tone in the record")
    if not np.any(harm > 0):
        raise RecordError("no harmonic at all: not a measured figure")
    return float(2 * fund / n), harm / fund


def thd_dbc(t, v, freq, t0, periods, harmonics=10, per_period=1024):
    """THD of the tone at freq over `periods` whole periods from t0, in dBc (negative)."""
    _, ratio = tone_harmonics(t, v, freq, t0, periods, harmonics, per_period)
    return float(10 * np.log10(np.sum(ratio ** 2)))


def _word(value):
    return struct.pack(">d", value).hex()


def write_params(path, scalars, table, title):
    """The model's parameter file: IEEE doubles as 16 hex digits, each with its meaning.

    scalars holds SCALARS; table one dict (h0, f0, q, fc) a code, codes 0 to 31.
    """
    missing = [name for name in SCALARS if name not in scalars]
    if missing or len(table) != CODES:
        raise ValueError(f"parameters incomplete: {missing}, {len(table)} codes")
    lines = [f"// {title}", "// one IEEE double a word (16 hex digits), read by model/bridge_afe.sv", "@0"]
    for name in SCALARS:
        lines.append(f"{_word(scalars[name])}  // {name} = {scalars[name]:.9g} {UNITS[name]}")
    for base, key, unit in ((W_F0, "f0", "Hz"), (W_Q, "q", ""), (W_H0, "h0", "V/V")):
        lines.append(f"@{base:x}")
        for n, row in enumerate(table):
            lines.append(f"{_word(row[key])}  // {key}[{n}] = {row[key]:.9g} {unit}")
    lines += [f"@{W_END:x}", f"{END_MARK}  // end mark"]
    Path(path).write_text("\n".join(lines) + "\n")


def read_params(path):
    """The scalars and the table back from a parameter file (the tests' round trip)."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no parameter file")
    words, addr = {}, 0
    for k, line in enumerate(path.read_text().splitlines(), 1):
        text = line.split("//")[0].strip()
        if not text:
            continue
        if text.startswith("@"):
            addr = int(text[1:], 16)
            continue
        if len(text) != 16:
            raise RecordError(f"{path}:{k}: not a 64-bit hex word: {text!r}")
        try:
            words[addr] = text if addr == W_END else struct.unpack(">d", bytes.fromhex(text))[0]
        except ValueError:
            raise RecordError(f"{path}:{k}: not a 64-bit hex word: {text!r}") from None
        addr += 1
    need = list(range(len(SCALARS))) + [b + n for b in (W_F0, W_Q, W_H0) for n in range(CODES)]
    if any(a not in words for a in need) or words.get(W_END) != END_MARK:
        raise RecordError(f"{path}: words missing or no end mark")
    scalars = {name: words[a] for a, name in enumerate(SCALARS)}
    table = [{"f0": words[W_F0 + n], "q": words[W_Q + n], "h0": words[W_H0 + n]} for n in range(CODES)]
    return scalars, table
