import subprocess

import numpy as np
import pytest

from afe.wave import RecordError
from conftest import ROOT  # noqa: F401  (puts the project on sys.path)
from model import extract, longnoise, multisine, stream

FS = 400e3                  # the tests' multisines: 8,000 samples a 50 Hz period
EVERY, P, M = 4, 2, 8


def lowpass(f, k=2.0, f0=3000.0, q=0.7):
    x = f / f0
    return k / (1 - x * x + 1j * x / q)


def system(x, c3=0.0, c2=0.0, fs=FS):
    """A static polynomial, then the second-order low-pass, on one period (periodic, so exact)."""
    z = np.fft.rfft(x + c2 * x * x + c3 * x ** 3)
    return np.fft.irfft(z * lowpass(np.fft.rfftfreq(x.size, 1 / fs)), x.size)


def records(ds, c3=0.0, c2=0.0, sigma=0.0, seed=5):
    """Each realisation's output as the bench would record it: a first period that is not
    the steady state, P periods, every EVERY-th sample; noise of sigma V added if asked."""
    rng = np.random.default_rng(seed)
    out = []
    for d in ds:
        y = system(d["x"], c3, c2)
        v = np.concatenate([0.3 * y[::-1], np.tile(y, P)])
        out.append(v[::EVERY] + sigma * rng.standard_normal(v[::EVERY].size))
    return out


def analyse(ds, outs):
    return multisine.analyse(ds, outs, ds[0]["n"] // EVERY, P)


@pytest.fixture(scope="module")
def ds():
    return multisine.designs(7, M, fs=FS)


# --- the excitation ---

def test_design_grid_and_peak(ds):
    d = ds[0]
    f = d["excited"] * d["f0"]
    assert f.min() > 100 and f.max() <= 8000
    assert np.all(d["excited"] % 2 == 1) and np.all(d["odd"] % 2 == 1)
    assert not set(d["excited"]) & set(d["odd"])
    # one detection line in each whole group of three odd lines
    assert d["odd"].size == (d["excited"].size + d["odd"].size) // 3
    assert max(np.max(np.abs(x["x"])) for x in ds) == pytest.approx(8e-3, rel=1e-12)
    assert all(np.array_equal(x["odd"], d["odd"]) and x["amp"] == d["amp"] for x in ds)
    assert not np.allclose(ds[0]["x"], ds[1]["x"])
    line = np.abs(np.fft.rfft(d["x"]) / d["n"])
    assert np.allclose(line[d["excited"]], d["amp"] / 2, rtol=1e-9)
    assert np.max(line[d["odd"]]) < 1e-12 * d["amp"]


def test_design_seed_fixes_it():
    a, b = multisine.design(3, 1, fs=FS), multisine.design(3, 1, fs=FS)
    assert np.array_equal(a["x"], b["x"])


# --- the best linear approximation and the distortion ---

def test_linear_system_bla_and_no_distortion(ds):
    r = analyse(ds, records(ds))
    assert np.allclose(r["bla"], lowpass(r["f"]), rtol=1e-9, atol=0)
    for band in r["bands"].values():
        assert band["odd"] < 1e-25 and band["even"] < 1e-25


def test_cubic_known_bla_and_odd_distortion(ds):
    """Static cubic y = x + c x^3 before the filter. For a random-phase multisine of line
    amplitude A and variance s2 the cubic's part coherent with each line is c (3 s2 - 3 A^2/4)
    times it, whatever the phases; the rest averages out over the realisations."""
    c3 = 1000.0
    r = analyse(ds, records(ds, c3=c3))
    s2 = np.mean([np.mean(d["x"] ** 2) for d in ds])
    amp = ds[0]["amp"]
    shift = c3 * (3 * s2 - 3 * amp ** 2 / 4)
    assert shift > 0.01
    err = r["bla"] / ((1 + shift) * lowpass(r["f"])) - 1
    assert abs(err.mean()) < 0.03 * shift                   # tight on the mean over lines
    assert np.all(np.abs(err) < 4 * np.sqrt(r["var_s"] / M) / np.abs(r["bla"]))
    assert abs(np.mean(r["bla"] / lowpass(r["f"]) - 1) - shift) < 0.03 * shift
    for band in r["bands"].values():
        assert 1e-6 < band["odd"] < 1e-3                   # odd distortion at detection lines
        assert band["even"] < 1e-25                        # and none at the even lines


def test_quadratic_shows_at_even_lines_only(ds):
    r = analyse(ds, records(ds, c2=10.0))
    for band in r["bands"].values():
        assert band["even"] > 1e-6
        assert band["odd"] < 1e-25


def test_noise_known_level(ds):
    """White noise of sigma on every recorded sample: a line of the P-period mean holds
    sigma^2 / (N P), N samples a period."""
    sigma = 1e-5
    r = analyse(ds, records(ds, sigma=sigma))
    n = ds[0]["n"] // EVERY
    power = np.mean(np.abs(np.array([np.fft.rfft(system(d["x"])[::EVERY]) / n for d in ds])) ** 2,
                    axis=0)[ds[0]["excited"]].mean()
    assert r["noise_rel"] == pytest.approx(sigma ** 2 / (n * P) / power, rel=0.15)
    clean = analyse(ds, records(ds))
    assert clean["noise_rel"] < 1e-25


# a sample short, a sample long, a period short
@pytest.mark.parametrize("cut", [-1, 1, -8000 // EVERY])
def test_wrong_record_length_fails(ds, cut):
    outs = records(ds)
    outs[1] = outs[1][:cut] if cut < 0 else np.concatenate([outs[1], outs[1][:cut]])
    with pytest.raises(RecordError, match="expected"):
        analyse(ds, outs)


def test_nan_in_record_fails(ds):
    outs = records(ds)
    outs[0][500] = np.nan
    with pytest.raises(RecordError, match="nan"):
        analyse(ds, outs)


def write_record(path, v, dt=EVERY / FS):
    path.write_text("".join(f"{k * dt:.9e} {x:.12e}\n" for k, x in enumerate(v)))
    return path


def test_record_reads_back(tmp_path, ds):
    v = records(ds)[0]
    _, got = stream.read_record(write_record(tmp_path / "r.txt", v), v.size, EVERY / FS)
    assert np.allclose(got, v, rtol=1e-11, atol=0)


def test_garbled_record_fails(tmp_path, ds):
    path = write_record(tmp_path / "r.txt", records(ds)[0])
    lines = path.read_text().splitlines()
    lines[700] = lines[700].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(RecordError, match="not a number"):
        stream.read_record(path, len(lines), EVERY / FS)


def test_short_record_file_fails(tmp_path, ds):
    v = records(ds)[0]
    path = write_record(tmp_path / "r.txt", v[:-3])
    with pytest.raises(RecordError, match="rows"):
        stream.read_record(path, v.size, EVERY / FS)


def test_record_off_grid_fails(tmp_path, ds):
    v = records(ds)[0]
    path = write_record(tmp_path / "r.txt", v, dt=2 * EVERY / FS)
    with pytest.raises(RecordError, match="grid"):
        stream.read_record(path, v.size, EVERY / FS)


def test_biquad_fit_known():
    f = np.arange(3, 160, 2) * 50.0
    g = lowpass(f, 24.5, 11300.0, 0.69) * np.exp(-2j * np.pi * f * 50e-9)
    fit = multisine.biquad_fit(f, g, 50e-9)
    assert fit["k"] == pytest.approx(24.5, rel=1e-9)
    assert fit["f0"] == pytest.approx(11300.0, rel=1e-7)
    assert fit["q"] == pytest.approx(0.69, rel=1e-7)
    assert fit["fc"] == pytest.approx(extract.biquad_fc(11300.0, 0.69), rel=1e-7)


# --- the stream bench on the model (Icarus) ---

SCALARS = {"a": 24.803, "a3": 0.0, "vos": 0.0, "s": 0.0083, "vres": 0.0, "c3": 0.0, "c5": 0.0,
           "c7": 0.0, "c3_g4": 0.0, "c5_g4": 0.0, "c7_g4": 0.0, "c3_g2": 0.0, "c5_g2": 0.0,
           "c7_g2": 0.0, "tau3_gate": 0.0, "tau5_gate": 0.0}
H0, F0, Q = 0.99922, 11296.7, 0.6988


@pytest.fixture
def bench(tmp_path):
    params = tmp_path / "p.mem"
    extract.write_params(params, SCALARS, [{"f0": F0, "q": Q, "h0": H0}] * extract.CODES, "test")
    return stream.compile_tb(tmp_path), params


def test_stream_multisine_through_the_model_is_its_biquad(bench):
    """A small multisine (2 kHz grid, to 40 kHz) through the chopped model: the BLA is the
    chopped gain a (1 - s) H0 times the biquad. The record's row lags the sample by a step,
    and the semi-implicit Euler leads by about as much: no delay is left. The integration at
    50 ns moves f0 and Q by 0.1% each (|G| 0.25% off at 38 kHz) but keeps fc."""
    vvp, params = bench
    grid = {"fs": stream.FS, "f0": 2000.0, "f_lo": 1000.0, "f_hi": 40e3}
    ds = multisine.designs(1, 1, peak=1e-3, **grid)
    _, v = stream.model_stream(vvp, params, "ms", np.tile(ds[0]["x"], 3), 10)
    r = multisine.analyse(ds, [v], ds[0]["n"] // 10, 2,
                          bands=((1e3, 20e3, "a"), (20e3, 40e3, "b")))
    k = SCALARS["a"] * (1 - SCALARS["s"])
    want = lowpass(r["f"], k * H0, F0, Q)
    assert np.allclose(r["bla"], want, rtol=3e-3, atol=0)
    fit = multisine.biquad_fit(r["f"], r["bla"], 0.0)
    assert fit["fc"] == pytest.approx(extract.biquad_fc(F0, Q), rel=2e-4)
    assert fit["k"] == pytest.approx(k * H0, rel=1e-5)


def test_stream_short_fails(bench, tmp_path):
    vvp, params = bench
    stream.write_stream(tmp_path / "s.stream", np.zeros(90))
    done = subprocess.run(["vvp", "-n", str(vvp), f"+bridge_afe_params={params}", "+code=16",
                           "+chop=1", f"+stream={tmp_path / 's.stream'}",
                           f"+out={tmp_path / 'o.txt'}", "+every=10", "+steps=100"],
                          capture_output=True, text=True)
    assert done.returncode != 0 and "sample 90 missing" in done.stdout + done.stderr


# --- longnoise ---

def white(level, fs, seconds, seed=11):
    """Gaussian samples at fs whose one-sided PSD is level^2 (V^2/Hz)."""
    return level * np.sqrt(fs / 2) * np.random.default_rng(seed).standard_normal(int(fs * seconds))


@pytest.mark.parametrize("scale", [1.0, np.sqrt(2), 2.0])
def test_level_of_white_record(scale):
    got = longnoise.level(white(20e-9 * scale, 1e6, 2.0), 1e6)
    assert got == pytest.approx(20e-9 * scale, rel=0.03)


def test_level_referred_through_gain():
    got = longnoise.level(24.5 * white(20e-9, 1e6, 2.0), 1e6) / 24.5
    assert got == pytest.approx(20e-9, rel=0.03)


def test_level_short_record_fails():
    with pytest.raises(RecordError):
        longnoise.level(white(20e-9, 1e6, 0.05), 1e6)


def test_shaped_noise_white_level():
    x = longnoise.shaped_noise(4_000_000, stream.FS, lambda f: np.full_like(f, (20e-9) ** 2), 3)
    assert longnoise.level(x, stream.FS) == pytest.approx(20e-9, rel=0.04)
    assert np.std(x) == pytest.approx(20e-9 * np.sqrt(stream.FS / 2), rel=0.01)


def test_chopped_psd_of_white_is_the_bench_weights():
    f_s = np.logspace(1, np.log10(2e6), 54)
    s = np.full_like(f_s, 4e-16)
    weights = sum(8 / (np.pi * k) ** 2 for k in (1, 3, 5, 7, 9))
    got = longnoise.chopped_psd(np.array([1e3, 5e3, 20e3]), f_s, s)
    assert np.allclose(got, 4e-16 * weights, rtol=1e-12)
    assert weights == pytest.approx(0.96, abs=0.005)


def test_chopped_psd_of_flicker_is_the_bench_sum():
    """Flicker at baseband does not reach the chopped band; the bench's sum at k x 200 kHz does."""
    f_s = np.logspace(1, np.log10(2e6), 540)
    s = 4e-16 * (1 + 50e3 / f_s)
    got = longnoise.chopped_psd(np.array([1e3]), f_s, s)[0]
    bench = sum(8 / (np.pi * k) ** 2 * 4e-16 * (1 + 50e3 / (k * 200e3)) for k in (1, 3, 5, 7, 9))
    assert got == pytest.approx(bench, rel=1e-3)
    assert got < 0.1 * 4e-16 * (1 + 50e3 / 1e3)


def test_read_vn(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("noise\nvn_nv = 20.802\nvn_200k_nv = 21.3\n")
    assert longnoise.read_vn(log) == 20.802


@pytest.mark.parametrize("text", ["vn_200k_nv = 21.3\n", "vn_nv = 20.8\nvn_nv = 20.9\n",
                                  "vn_nv = nan\n", "vn_nv = 20.8x\n", "vn_nv = 0\n"])
def test_read_vn_bad_fails(tmp_path, text):
    log = tmp_path / "run.log"
    log.write_text(text)
    with pytest.raises(RecordError):
        longnoise.read_vn(log)


def test_read_vn_missing_fails(tmp_path):
    with pytest.raises(RecordError, match="no noise log"):
        longnoise.read_vn(tmp_path / "run.log")


def test_spectrum_garbled_fails(tmp_path):
    path = tmp_path / "noise_spectrum.txt"
    path.write_text(" 1.0e+01  4.2e-07 \n 1.2e+01  nan \n 1.5e+01  3.4e-07 \n")
    with pytest.raises(RecordError):
        longnoise.read_spectrum(path)
