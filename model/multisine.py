import argparse
import subprocess
import sys
import time
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from afe.wave import RecordError  # noqa: E402
from model import extract, run, stream  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
PARAMS = ROOT / "build/h_model/sim/spec/model/tt/bridge_afe_params.mem"   # model bench at tt
OUT = ROOT / "build/h_ms/multisine"
F0 = 50.0                   # grid, Hz: 20 ms a period, 400,000 model steps; 100 Hz would
                            # leave one or two odd detection lines below 1 kHz
F_LO, F_HI = 100.0, 8000.0  # excited band
GROUP = 3                   # one detection line in each group of three odd lines
FULL_SCALE = 10e-3          # the bridge's full scale, V
PEAK_FS = 0.8               # peak at vin, a fraction of full scale
PERIODS, REALISATIONS, SEED = 4, 4, 20261224
EVERY = 20                  # output every 20 steps: 1 MHz, 20,000 rows a period
BANDS = ((100.0, 1e3, "100_1k"), (1e3, 3e3, "1k_3k"), (3e3, 8e3, "3k_8k"))   # (lo, hi]
GAIN = 24.5                 # the specified gain from the bridge


def design(seed, realisation, f0=F0, fs=stream.FS, f_lo=F_LO, f_hi=F_HI, group=GROUP):
    """One period of a random-phase odd multisine of unit line amplitude, and its line sets.

    The grid (which odd line of each group is left out) comes from seed alone, the phases from
    seed and realisation, so every realisation has the same lines. Returns a dict: n samples a
    period, the line indices excited, odd (detection) and even (up to f_hi, DC excluded), and
    the period x.
    """
    n = fs / f0
    if abs(n - round(n)) > 1e-9 or round(n) % 2:
        raise ValueError(f"fs / f0 = {n}: not an even whole number of samples a period")
    n = int(round(n))
    k_lo, k_hi = int(np.floor(f_lo / f0)) + 1, int(np.floor(f_hi / f0))
    odd = np.arange(k_lo | 1, k_hi + 1, 2)
    grid = np.random.default_rng(seed)
    excited, detect = [], []
    for start in range(0, odd.size, group):
        chunk = odd[start:start + group]
        if chunk.size < group:                 # a last short group is excited whole
            excited += chunk.tolist()
            continue
        out = grid.integers(group)
        detect.append(int(chunk[out]))
        excited += [int(k) for j, k in enumerate(chunk) if j != out]
    excited, detect = np.array(excited), np.array(detect)
    even = np.arange(2, k_hi + 1, 2)
    phase = np.random.default_rng([seed, realisation]).uniform(0, 2 * np.pi, excited.size)
    spec = np.zeros(n // 2 + 1, complex)
    spec[excited] = np.exp(1j * phase) * n / 2
    x = np.fft.irfft(spec, n)                  # sum of cos(2 pi k f0 t + phase)
    return {"n": n, "f0": f0, "excited": excited, "odd": detect, "even": even, "x": x, "amp": 1.0}


def designs(seed, realisations, peak=PEAK_FS * FULL_SCALE, **grid):
    """The realisations at one line amplitude, set so that the highest of their peaks is `peak`.

    One amplitude for all keeps the excitation's power spectrum, on which the BLA depends,
    the same in every realisation; none exceeds `peak`.
    """
    ds = [design(seed, m, **grid) for m in range(realisations)]
    amp = peak / max(np.max(np.abs(d["x"])) for d in ds)
    for d in ds:
        d["x"] = d["x"] * amp
        d["amp"] = amp
    return ds


def lines(v, per_period, periods, drop=1):
    """Line amplitudes X_k (v = sum X_k e^(j w_k t) + c.c.) of each whole period after `drop`.

    The record must be exactly (periods + drop) periods long: a short or long record fails.
    Returns shape (periods, per_period // 2 + 1).
    """
    v = np.asarray(v, dtype=float)
    need = (periods + drop) * per_period
    if v.ndim != 1 or v.size != need:
        raise RecordError(f"record of {v.size} samples, expected {need} "
                          f"({periods + drop} periods of {per_period})")
    if not np.all(np.isfinite(v)):
        raise RecordError("record holds nan or inf")
    return np.fft.rfft(v[drop * per_period:].reshape(periods, per_period), axis=1) / per_period


def analyse(ds, outputs, per_period, periods, drop=1, bands=BANDS):
    """G_BLA, its noise and stochastic nonlinear variance, and the distortion per band.

    ds: the realisations (designs()); outputs: each realisation's output record,
    per_period samples a period (any decimation of the design's n). Levels are powers per
    line relative to the output at the excited lines of the same band.
    """
    if len(ds) != len(outputs) or not ds:
        raise ValueError("one output record a realisation")
    if periods < 2:
        raise ValueError("the noise needs two periods at least")
    d0 = ds[0]
    exc, odd, even = d0["excited"], d0["odd"], d0["even"]
    top = max(exc.max(), odd.max(), even.max())
    if top >= per_period // 2:
        raise RecordError(f"{per_period} samples a period do not reach line {top}")
    g, g_noise, y_mean, y_var = [], [], [], []
    for d, y in zip(ds, outputs):
        if not (np.array_equal(d["excited"], exc) and d["n"] == d0["n"]):
            raise ValueError("realisations on different grids")
        u = np.fft.rfft(d["x"])[: per_period // 2 + 1] / d["n"]
        ys = lines(y, per_period, periods, drop)
        ym = ys.mean(axis=0)
        yv = ys.var(axis=0, ddof=1) / periods          # variance of the period mean
        g.append(ym[exc] / u[exc])
        g_noise.append(yv[exc] / np.abs(u[exc]) ** 2)
        y_mean.append(ym)
        y_var.append(yv)
    g = np.array(g)
    m = len(ds)
    bla = g.mean(axis=0)
    var_n = np.mean(g_noise, axis=0) / m               # noise variance of G_BLA
    if m > 1:                                          # stochastic nonlinear part of one experiment
        var_s = np.maximum(g.var(axis=0, ddof=1) - np.mean(g_noise, axis=0), 0.0)
    else:
        var_s = np.full(exc.size, np.nan)
    power = np.mean(np.abs(np.array(y_mean)) ** 2, axis=0)   # output power a line, V^2
    noise = np.mean(np.array(y_var), axis=0)                  # noise under it, V^2
    f = np.arange(power.size) * d0["f0"]
    out = {"f": f[exc], "bla": bla, "var_n": var_n, "var_s": var_s, "power": power,
           "noise": noise, "bands": {}}
    for lo, hi, name in bands:
        def inside(k):
            return k[(f[k] > lo) & (f[k] <= hi)]
        ke, ko, kv = inside(exc), inside(odd), inside(even)
        if ke.size == 0 or ko.size == 0 or kv.size == 0:
            raise ValueError(f"band {name} holds no excited, detection or even line")
        ref = power[ke].mean()
        out["bands"][name] = {
            "odd": power[ko].mean() / ref, "even": power[kv].mean() / ref,
            "noise": noise[np.concatenate([ke, ko, kv])].mean() / ref,
            "lines": (ke.size, ko.size, kv.size)}
    every = np.concatenate([exc, odd, even])
    out["noise_rel"] = noise[every].mean() / power[exc].mean()
    # %.12e keeps 13 digits: rounding of the largest sample, per line of the period mean
    lsb = 10.0 ** (np.floor(np.log10(max(np.max(np.abs(y)) for y in outputs))) - 12)
    out["resolution_rel"] = lsb ** 2 / 12 / per_period / periods / power[exc].mean()
    return out


def biquad_fit(f, g, delay):
    """K, f0, Q of K w0^2 / (w0^2 - w^2 + j w w0 / Q) e^(-j w delay) fitted to complex g.

    Least squares on the relative complex error, so magnitude and phase both count: the
    excited band ends below the corner, and the phase fixes f0 and Q there.
    """
    w = 2 * np.pi * np.asarray(f)

    def model(p):
        k, f0, q = p
        w0 = 2 * np.pi * f0
        return k * w0 ** 2 / (w0 ** 2 - w ** 2 + 1j * w * w0 / q) * np.exp(-1j * w * delay)

    def misfit(p):
        e = model(p) / g - 1
        return np.concatenate([e.real, e.imag])

    res = least_squares(misfit, [abs(g[0]), 2 * f[-1], 0.7], bounds=([0, f[-1] / 10, 0.1],
                                                                    [np.inf, 100 * f[-1], 10]))
    if not res.success:
        raise RecordError(f"no second-order low-pass fits the BLA: {res.message}")
    k, f0, q = (float(v) for v in res.x)
    return {"k": k, "f0": f0, "q": q, "fc": float(extract.biquad_fc(f0, q)),
            "misfit": float(np.max(np.abs(res.fun)))}


def db(x):
    return 10 * np.log10(x) if x > 0 else float("-inf")


def main(argv=None):
    ap = argparse.ArgumentParser(description="the model under a random-phase odd multisine")
    ap.add_argument("--params", type=Path, default=PARAMS,
                    help="model parameter file (default: the model bench's at tt, %(default)s)")
    ap.add_argument("--out", type=Path, default=OUT, help="work folder (default %(default)s)")
    ap.add_argument("--periods", type=int, default=PERIODS, help="periods averaged (P)")
    ap.add_argument("--realisations", type=int, default=REALISATIONS,
                    help="random-phase realisations (M)")
    ap.add_argument("--seed", type=int, default=SEED)
    ap.add_argument("--peak", type=float, default=PEAK_FS,
                    help="highest peak at vin, a fraction of the full scale +-10 mV "
                         "(default %(default)s)")
    args = ap.parse_args(argv)
    if args.periods < 2 or args.realisations < 1 or not 0 < args.peak <= 1:
        raise ValueError("at least two periods and one realisation, a peak within full scale")
    scalars, table = extract.read_params(args.params)
    row = table[run.CODE]
    model_gain = scalars["a"] * (1 - scalars["s"]) * row["h0"]   # chopped small-signal DC gain
    fc_params = float(extract.biquad_fc(row["f0"], row["q"]))

    start = time.monotonic()
    vvp = stream.compile_tb(args.out)
    ds = designs(args.seed, args.realisations, peak=args.peak * FULL_SCALE)
    outputs = []
    for m, d in enumerate(ds):
        t0 = time.monotonic()
        _, v = stream.model_stream(vvp, args.params, f"ms_{m}", np.tile(d["x"], args.periods + 1),
                                   EVERY, code=run.CODE, chop=1)
        print(f"# realisation {m}: {d['excited'].size} lines of {d['amp'] * 1e3:.4f} mV, peak "
              f"{np.max(np.abs(d['x'])) * 1e3:.3f} mV, rms {np.std(d['x']) * 1e3:.3f} mV, "
              f"Icarus {time.monotonic() - t0:.1f} s", flush=True)
        outputs.append(v)
    per_period = ds[0]["n"] // EVERY
    res = analyse(ds, outputs, per_period, args.periods)
    took = time.monotonic() - start

    f, bla = res["f"], res["bla"]
    # the record's row lags its sample by a step and the semi-implicit Euler leads by about
    # as much (tests/test_multisine.py, the stream test): no delay
    fit = biquad_fit(f, bla, 0.0)
    with open(args.out / "bla.txt", "w") as out:
        out.write("# f_hz |G_BLA| phase_deg noise_std_rel nl_std_rel (one experiment)\n")
        for fi, gi, vn, vs in zip(f, bla, res["var_n"], res["var_s"]):
            out.write(f"{fi:.1f} {abs(gi):.9g} {np.degrees(np.angle(gi)):.6f} "
                      f"{np.sqrt(vn) / abs(gi):.4g} {np.sqrt(vs) / abs(gi):.4g}\n")
    with open(args.out / "lines.txt", "w") as out:
        d = ds[0]
        kind = {**{k: "odd" for k in d["odd"]}, **{k: "even" for k in d["even"]},
                **{k: "excited" for k in d["excited"]}}
        out.write("# f_hz kind power_v2 noise_v2 (output, mean over realisations)\n")
        for k in sorted(kind):
            out.write(f"{k * F0:.1f} {kind[k]} {res['power'][k]:.6e} {res['noise'][k]:.6e}\n")

    ref = GAIN * row["h0"]
    lf = abs(bla[0])
    print(f"# parameters {args.params}: code {run.CODE}, H0 {row['h0']:.6f}, model DC gain "
          f"a (1 - s) H0 = {model_gain:.5f} V/V, fc {fc_params:.1f} Hz")
    print(f"# BLA fit: K {fit['k']:.5f}, f0 {fit['f0']:.1f} Hz, Q {fit['q']:.4f}, worst "
          f"relative misfit {fit['misfit']:.2e}; the excited band ends at {f[-1]:.0f} Hz, below "
          f"the corner, so fc is the fitted pair's")
    print(f"bla_f_lf_hz = {f[0]:.0f}")
    print(f"bla_gain_lf = {lf:.5f}")
    print(f"gain_ref = {ref:.5f}")
    print(f"bla_gain_err_pct = {(lf / ref - 1) * 100:.3f}")
    print(f"bla_vs_model_pct = {(lf / model_gain - 1) * 100:.4f}")
    print(f"bla_drop_db = {20 * np.log10(abs(bla[-1]) / lf):.3f}")
    print(f"bla_fc_hz = {fit['fc']:.1f}")
    print(f"param_fc_hz = {fc_params:.1f}")
    print(f"bla_fc_err_pct = {(fit['fc'] / fc_params - 1) * 100:.3f}")
    for name, b in res["bands"].items():
        ne, no, nv = b["lines"]
        floor = f"noise {db(b['noise']):.1f} dB" if b["noise"] > 0 else "periods identical"
        print(f"# band {name}: {ne} excited, {no} odd detection, {nv} even lines; {floor}")
        print(f"dist_odd_db_{name} = {db(b['odd']):.2f}")
        print(f"dist_even_db_{name} = {db(b['even']):.2f}")
    if args.realisations > 1:
        print(f"bla_nl_db = {db(np.mean(res['var_s'] / np.abs(bla) ** 2)):.2f}")
    # the model is noiseless: after the first period its periods repeat, and what differs is
    # rounding; where the record's periods are identical the level is below its resolution
    same = res["noise_rel"] <= res["resolution_rel"]
    what = ("the periods are identical in the record: the figure is its resolution, the noise "
            "is below it") if same else "the period-to-period variation"
    print(f"# noise: the model is noiseless; {what}")
    print(f"noise_db = {db(max(res['noise_rel'], res['resolution_rel'])):.1f}")
    print(f"run_time_s = {took:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RecordError, OSError, ValueError, subprocess.TimeoutExpired) as err:
        print(f"multisine failed: {err}", file=sys.stderr)
        sys.exit(1)
