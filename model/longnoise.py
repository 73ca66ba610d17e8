import argparse
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np
from scipy.signal import welch

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from afe.wave import RecordError, read_wrdata  # noqa: E402
from model import extract, run, stream  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
PARAMS = ROOT / "build/h_model/sim/spec/model/tt/bridge_afe_params.mem"   # model bench at tt
NOISE = ROOT / "build/noise_tt/spec/noise/tt"      # noise bench at tt: run.log, noise_spectrum.txt
OUT = ROOT / "build/h_ms/longnoise"
F_CLK = run.F_CLK
HARMONICS = (1, 3, 5, 7, 9)     # as benches/noise.sp sums
T_RUN_MS, T_SETTLE_MS = 200, 5  # analysed, and dropped first (the filter settles in 0.1 ms)
MIN_RUN_MS = 100
EVERY = 20                      # output every 20 steps: 1 MHz
F_AT = 1e3
BAND = (500.0, 2000.0)          # an octave either side of 1 kHz; the filter droops < 0.1% there
BIN = 62.5                      # Welch bin, Hz: 16,000 points at 1 MHz, 320,000 at 20 MHz
LIMIT_PCT = 10.0
SEED = 20261224


def read_vn(log):
    """vn_nv from the noise bench's log: exactly one `vn_nv = X` line, X finite and positive."""
    log = Path(log)
    if not log.is_file():
        raise RecordError(f"{log}: no noise log")
    found = [m.group(1) for m in re.finditer(r"^vn_nv = (\S+)\s*$", log.read_text(), re.M)]
    if len(found) != 1:
        raise RecordError(f"{log}: {len(found)} vn_nv lines, expected one")
    try:
        vn = float(found[0])
    except ValueError:
        raise RecordError(f"{log}: vn_nv = {found[0]!r} is not a number") from None
    if not (np.isfinite(vn) and vn > 0):
        raise RecordError(f"{log}: vn_nv = {vn}")
    return vn


def read_spectrum(path):
    """(f, S) of noise_spectrum.txt: input-referred V/rtHz, as S in V^2/Hz."""
    f, (v,) = read_wrdata(path, 1)
    if f[0] <= 0 or np.any(np.diff(f) <= 0) or np.any(v <= 0):
        raise RecordError(f"{path}: frequencies not rising from above 0, or a level <= 0")
    return f, v * v


def chopped_psd(f, f_s, s, f_clk=F_CLK, harmonics=HARMONICS):
    """The demodulated PSD at baseband frequencies f of S given at f_s (log-log interpolated,
    held at its end points beyond them)."""
    lf, ls = np.log(f_s), np.log(s)

    def at(x):
        return np.exp(np.interp(np.log(np.clip(x, f_s[0], f_s[-1])), lf, ls))

    f = np.asarray(f, dtype=float)
    out = np.zeros_like(f)
    for k in harmonics:
        out += (2 / (np.pi * k)) ** 2 * (at(np.abs(f - k * f_clk)) + at(f + k * f_clk))
    return out


def shaped_noise(n, fs, psd, seed):
    """n samples at fs of Gaussian noise whose one-sided PSD is psd(f), V^2/Hz."""
    w = np.random.default_rng(seed).standard_normal(n)
    spec = np.fft.rfft(w)                 # white of unit variance: one-sided PSD 2 / fs
    f = np.fft.rfftfreq(n, 1 / fs)
    return np.fft.irfft(spec * np.sqrt(psd(f) * fs / 2), n)


def level(v, fs, band=BAND, bin_hz=BIN):
    """Welch PSD of v averaged over band (bins inside it), as V/rtHz. Hann, half overlap."""
    v = np.asarray(v, dtype=float)
    nper = int(round(fs / bin_hz))
    if v.ndim != 1 or v.size < 4 * nper or not np.all(np.isfinite(v)):     # 7 segments at least
        raise RecordError(f"record of {v.size} samples: {4 * nper} finite ones needed")
    f, p = welch(v, fs, window="hann", nperseg=nper, noverlap=nper // 2, detrend="constant")
    inside = (f >= band[0]) & (f <= band[1])
    if np.count_nonzero(inside) < 4:
        raise RecordError(f"band {band} holds {np.count_nonzero(inside)} bins")
    return float(np.sqrt(p[inside].mean()))


def main(argv=None):
    ap = argparse.ArgumentParser(description="seeded chopped-amplifier noise through the model")
    ap.add_argument("--params", type=Path, default=PARAMS,
                    help="model parameter file (default: the model bench's at tt, %(default)s)")
    ap.add_argument("--noise", type=Path, default=NOISE,
                    help="noise bench folder with run.log and noise_spectrum.txt "
                         "(default %(default)s)")
    ap.add_argument("--out", type=Path, default=OUT, help="work folder (default %(default)s)")
    ap.add_argument("--ms", type=int, default=T_RUN_MS, help="record analysed, ms (at least 100)")
    ap.add_argument("--seed", type=int, default=SEED)
    args = ap.parse_args(argv)
    if args.ms < MIN_RUN_MS:
        raise ValueError(f"--ms {args.ms}: the record is at least {MIN_RUN_MS} ms")
    vn = read_vn(args.noise / "run.log")
    f_s, s = read_spectrum(args.noise / "noise_spectrum.txt")
    bench = float(np.sqrt(chopped_psd(np.array([F_AT]), f_s, s)[0])) * 1e9
    scale = (vn / bench) ** 2
    print(f"# noise_spectrum.txt demodulated at {F_AT:g} Hz: {bench:.3f} nV/rtHz against "
          f"vn_nv {vn:.3f}; scaled by {np.sqrt(scale):.4f}")
    if abs(np.sqrt(scale) - 1) > 0.05:
        raise RecordError(f"{args.noise}: the spectrum and vn_nv differ by more than 5%: "
                          "not from one run?")
    scalars, table = extract.read_params(args.params)
    row = table[run.CODE]
    gain = scalars["a"] * (1 - scalars["s"]) * row["h0"]      # chopped small-signal DC gain
    x = F_AT / row["f0"]
    droop = 1 / np.sqrt((1 - x * x) ** 2 + (x / row["q"]) ** 2) - 1

    start = time.monotonic()
    n = (args.ms + T_SETTLE_MS) * 20000                        # 50 ns steps
    rec = shaped_noise(n, stream.FS, lambda f: scale * chopped_psd(f, f_s, s), args.seed)
    vvp = stream.compile_tb(args.out)
    t, v = stream.model_stream(vvp, args.params, "longnoise", rec, EVERY, code=run.CODE, chop=1)
    took = time.monotonic() - start
    keep = t >= T_SETTLE_MS * 1e-3
    if t[-1] - t[keep][0] < args.ms * 1e-3 * (1 - 1e-3):
        raise RecordError(f"record spans {t[-1] - t[keep][0]:.4g} s after the settling")
    out = level(v[keep], stream.FS / EVERY)
    inp = level(rec[T_SETTLE_MS * 20000:], stream.FS)          # the same stretch of the record
    psd = out / gain * 1e9
    agree = (psd / vn - 1) * 100
    print(f"# model: code {run.CODE}, DC gain a (1 - s) H0 = {gain:.5f} V/V; the filter at "
          f"{F_AT:g} Hz is {droop * 100:+.4f}% off H0")
    spread = 50 / np.sqrt((BAND[1] - BAND[0]) * args.ms * 1e-3)   # 1/2 sqrt(1 / (B T)), in V
    print(f"# Welch, Hann, {BIN:g} Hz bins, averaged over {BAND[0]:g} to {BAND[1]:g} Hz; "
          f"1 sigma of such an estimate about {spread:.1f}%")
    print(f"# the input record over the same {args.ms} ms: {inp * 1e9:.3f} nV/rtHz; "
          f"output referred to it: {(out / gain / inp - 1) * 100:+.3f}%")
    print(f"# {n} steps ({(args.ms + T_SETTLE_MS)} ms), {T_SETTLE_MS} ms dropped, seed {args.seed}")
    print(f"psd_1k_nv = {psd:.3f}")
    print(f"vn_nv = {vn:.3f}")
    print(f"agree_pct = {agree:.2f}")
    print(f"run_time_s = {took:.1f}")
    if not abs(agree) <= LIMIT_PCT:
        print(f"longnoise: PSD at 1 kHz {psd:.3f} nV/rtHz is {agree:+.2f}% off vn_nv "
              f"{vn:.3f} (limit {LIMIT_PCT:g}%)", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RecordError, OSError, ValueError, subprocess.TimeoutExpired) as err:
        print(f"longnoise failed: {err}", file=sys.stderr)
        sys.exit(1)
