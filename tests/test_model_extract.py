import struct
import subprocess

import numpy as np
import pytest

from afe.wave import RecordError, read_wrdata
from conftest import CASES, ROOT
from model import extract, run

A, A3, VOS = 24.803, -0.514, 3e-6          # amplifier, as extracted at tt
G, C3, C5, C7 = 11.49e-6, 0.158, -2.43, 40.0      # G1's law
C3_G4, C5_G4, C7_G4 = 0.31, -4.1, 60.0             # G4's law
C3_G2, C5_G2, C7_G2 = -0.4, -1.0, -30.0            # G2's, c3 of the other sign so that a swap shows
C3_GATE, C5_GATE = 0.7, -2.0                       # a k = 1 cell's gate charge
TAU3_GATE, TAU5_GATE = 1.9e-7 * C3_GATE, 1.9e-7 * C5_GATE   # over G (C0/G = 190 ns)
H0, F0, Q = 0.99922, 11296.7, 0.6988       # filter at code 16


def write(name, cols, fmt="{:.8e}"):
    """A record as ngspice's wrdata writes it: each vector's scale, then its value."""
    CASES.mkdir(exist_ok=True)
    path = CASES / name
    x, *ys = cols
    path.write_text("".join(" ".join(f"{fmt.format(a)} {fmt.format(y)}" for y in row) + "\n"
                            for a, *row in zip(x, *ys)))
    return path


def sweep(a=A, a3=A3, vos=VOS):
    x = np.arange(-15.5e-3, 15.6e-3, 1e-3)
    return x, a * (x + vos) + a3 * (x + vos) ** 3


def response(h0=H0, f0=F0, q=Q):
    f = np.logspace(2, np.log10(60e3), 71)
    u = f / f0
    return f, h0 / np.sqrt((1 - u * u) ** 2 + (u / q) ** 2)


# --- the amplifier's DC sweep ---

def test_amplifier_known_gain_cubic_offset():
    x, vo = read_wrdata(write("model_amp.txt", sweep()), 1)
    got = extract.amplifier(x, vo[0])
    assert got["a"] == pytest.approx(A, rel=1e-6)
    assert got["a3"] == pytest.approx(A3, rel=0.02)
    assert got["vos"] == pytest.approx(VOS, abs=2e-9)


@pytest.mark.parametrize("a3", [2 * A3, -A3])
def test_amplifier_cubic_twice_or_swapped_is_seen(a3):
    got = extract.amplifier(*sweep(a3=a3))
    assert got["a3"] == pytest.approx(a3, rel=0.02)
    assert got["a"] == pytest.approx(A, rel=1e-6)


def test_amplifier_gain_twice_is_seen():
    assert extract.amplifier(*sweep(a=2 * A))["a"] == pytest.approx(2 * A, rel=1e-6)


def test_amplifier_swapped_sign_fails():
    x, vo = sweep()
    with pytest.raises(RecordError, match="sign"):
        extract.amplifier(x, -vo)


def test_sweep_point_converged_elsewhere_fails():
    x, vo = sweep()
    vo[15] -= 0.0167          # the -16.7 mV that a gmin-stepped start once gave at 0 V
    with pytest.raises(RecordError, match="not smooth"):
        extract.amplifier(x, vo)


def test_one_sided_sweep_fails():
    x, vo = sweep()
    with pytest.raises(RecordError, match="both signs"):
        extract.amplifier(x[x > 0], vo[x > 0])


def test_short_sweep_fails():
    x, vo = sweep()
    with pytest.raises(RecordError, match="points"):
        extract.amplifier(x[14:18], vo[14:18])


# --- G1's law ---

def test_gm_law_known():
    x = np.arange(-0.25, 0.2501, 0.02)
    got = extract.gm_law(x, G * x * (1 + C3 * x ** 2 + C5 * x ** 4 + C7 * x ** 6) + 3e-10)
    assert got["g"] == pytest.approx(G, rel=1e-9)
    assert got["c3"] == pytest.approx(C3, rel=1e-6)
    assert got["c5"] == pytest.approx(C5, rel=1e-6)
    assert got["c7"] == pytest.approx(C7, rel=1e-6)


def harmonics(f, swing):
    theta = 2 * np.pi * np.arange(4096) / 4096
    spectrum = np.abs(np.fft.rfft(f(swing * np.sin(theta))))
    return spectrum[[3, 5, 7]] / spectrum[1]


def test_gm_law_at_the_swing_keeps_its_harmonics():
    """A law that is no polynomial (tanh) keeps HD3, HD5 and HD7 of a tone at the swing."""
    x = np.arange(-0.32, 0.3201, 0.02)
    law = lambda v: G * 0.5 * np.tanh(2 * v)  # noqa: E731
    got = extract.gm_law(x, law(x), 0.196)
    fit = lambda v: got["g"] * v * (1 + got["c3"] * v * v + got["c5"] * v ** 4 + got["c7"] * v ** 6)  # noqa: E731
    assert 20 * np.log10(harmonics(fit, 0.196)) == pytest.approx(20 * np.log10(harmonics(law, 0.196)),
                                                                  abs=0.05)


def test_gm_law_swing_past_the_sweep_fails():
    x = np.arange(-0.2, 0.2001, 0.02)
    with pytest.raises(RecordError, match="short of the swing"):
        extract.gm_law(x, G * x, 0.25)


def test_gm_law_point_elsewhere_near_the_swing_fails():
    x = np.arange(-0.32, 0.3201, 0.02)
    i = G * x * (1 + C3 * x ** 2)
    i[12] += 0.01 * G * 0.2
    with pytest.raises(RecordError, match="not smooth"):
        extract.gm_law(x, i, 0.196)


def test_charge_law_known():
    x = np.arange(-0.2, 0.2001, 0.02)
    c0 = 0.705e-12
    got = extract.charge_law(x, c0 * (1 + 3 * C3_GATE * x ** 2 + 5 * C5_GATE * x ** 4), 0.196)
    assert got["c0"] == pytest.approx(c0, rel=1e-5)
    assert got["c3"] == pytest.approx(C3_GATE, rel=1e-3)
    assert got["c5"] == pytest.approx(C5_GATE, rel=1e-2)


def test_charge_law_negative_fails():
    x = np.arange(-0.2, 0.2001, 0.02)
    with pytest.raises(RecordError, match="capacitor"):
        extract.charge_law(x, -0.7e-12 * (1 + x ** 2))


def test_gm_law_swapped_cubic_is_seen():
    x = np.arange(-0.25, 0.2501, 0.02)
    got = extract.gm_law(x, G * x * (1 - C3 * x ** 2 + C5 * x ** 4))
    assert got["c3"] == pytest.approx(-C3, rel=1e-6)


# --- the filter's .ac magnitude ---

def test_biquad_known_h0_f0_q():
    f, mag = extract.read_ac(write("model_ac.txt", response()), 60e3)
    got = extract.biquad(f, mag)
    assert got["h0"] == pytest.approx(H0, rel=1e-6)
    assert got["f0"] == pytest.approx(F0, rel=1e-5)
    assert got["q"] == pytest.approx(Q, rel=1e-5)
    assert got["fc"] == pytest.approx(extract.biquad_fc(F0, Q), rel=1e-5)
    # log interpolation at 25 points a decade reads the corner about 0.2% low
    assert got["fc_interp"] == pytest.approx(got["fc"], rel=5e-3)


def test_butterworth_corner_is_f0():
    assert extract.biquad_fc(10e3, 1 / np.sqrt(2)) == pytest.approx(10e3, rel=1e-12)
    # a lower Q lowers the -3 dB point below f0
    assert extract.biquad_fc(10e3, 0.6) < 10e3


@pytest.mark.parametrize("h0, f0, q", [(H0, 2 * F0, Q), (2 * H0, F0, Q), (H0, F0, 2 * Q)])
def test_biquad_factor_of_two_is_seen(h0, f0, q):
    got = extract.biquad(*response(h0, f0, q))
    assert (got["h0"], got["f0"], got["q"]) == pytest.approx((h0, f0, q), rel=1e-5)


def test_biquad_not_crossing_fails():
    f, mag = response(f0=200e3)
    with pytest.raises(RecordError, match="-3 dB"):
        extract.biquad(f, mag)


def test_ac_record_truncated_fails():
    f, mag = response()
    with pytest.raises(RecordError, match="truncated"):
        extract.read_ac(write("model_ac_short.txt", (f[:50], mag[:50])), 60e3)


def test_ac_record_garbled_fails():
    path = write("model_ac_garbled.txt", response())
    lines = path.read_text().splitlines()
    lines[30] = lines[30].split()[0] + " -nan"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(RecordError):
        extract.read_ac(path, 60e3)


def test_ac_record_missing_fails():
    with pytest.raises(RecordError, match="no record"):
        extract.read_ac(CASES / "model_ac_does_not_exist.txt", 60e3)


def test_dc_record_wrong_columns_fails():
    x, vo = sweep()
    with pytest.raises(RecordError, match="fields"):
        read_wrdata(write("model_amp_cols.txt", (x, vo)), 2)


# --- chopped records and THD ---

def test_chopped_mean_and_square():
    t = np.linspace(0, 60e-6, 60001)
    clk = np.where(((t - 1.25e-6) / 5e-6) % 1 < 0.5, 1.8, 0.0)
    v = 0.12294 + np.where(clk > 0.9, 1, -1) * 31.9e-6
    mean, half = extract.chopped(t, v, clk, 40e-6, 60e-6, 0.9)
    assert mean == pytest.approx(0.12294, abs=2e-7)
    assert half == pytest.approx(31.9e-6, rel=1e-3)


def test_chopped_without_clock_fails():
    t = np.linspace(0, 60e-6, 6001)
    with pytest.raises(RecordError, match="clock"):
        extract.chopped(t, np.ones_like(t), np.zeros_like(t), 40e-6, 60e-6, 0.9)


def test_thd_known():
    t = 1e-3 + np.arange(200000) * 25e-9
    w = 2 * np.pi * 2.5e3 * t
    v = 0.2 * np.sin(w) + 0.2e-3 * np.sin(3 * w + 0.3) + 0.2 * 10 ** (-70 / 20) * np.sin(2 * w) + 0.01
    assert extract.thd_dbc(t, v, 2.5e3, 1e-3, 10) == pytest.approx(10 * np.log10(1e-6 + 1e-7), abs=0.01)


def test_tone_harmonics_known():
    t = 150e-6 + np.arange(40001) * 20e-9
    w = 2 * np.pi * 2.5e3 * t
    v = 0.196 * (np.sin(w) + 10 ** (-72 / 20) * np.cos(2 * w) + 10 ** (-55 / 20) * np.sin(3 * w + 1))
    amplitude, ratio = extract.tone_harmonics(t, v, 2.5e3, 150e-6, 2)
    assert amplitude == pytest.approx(0.196, rel=1e-5)
    assert 20 * np.log10(ratio[:2]) == pytest.approx([-72, -55], abs=0.01)


def test_thd_window_outside_record_fails():
    t = np.arange(0, 2e-3, 50e-9)
    with pytest.raises(RecordError, match="outside"):
        extract.thd_dbc(t, np.sin(2 * np.pi * 2.5e3 * t), 2.5e3, 1e-3, 10)


# --- the parameter file and the model ---

SCALARS = {"a": A, "a3": A3, "vos": 0.0, "s": 0.0083, "vres": 0.0, "c3": C3, "c5": C5,
           "c7": C7, "c3_g4": C3_G4, "c5_g4": C5_G4, "c7_g4": C7_G4, "c3_g2": C3_G2,
           "c5_g2": C5_G2, "c7_g2": C7_G2, "tau3_gate": TAU3_GATE, "tau5_gate": TAU5_GATE}


def table():
    return [{"f0": F0 * (16 + n) / 32, "q": Q, "h0": H0} for n in range(extract.CODES)]


def test_params_round_trip(tmp_path):
    path = tmp_path / "params.mem"
    extract.write_params(path, SCALARS, table(), "test")
    scalars, rows = extract.read_params(path)
    assert scalars == SCALARS
    assert rows[16] == table()[16]


def test_params_words_in_place(tmp_path):
    """Each scalar at its own word, in the order model/bridge_afe.sv reads them."""
    path = tmp_path / "params.mem"
    extract.write_params(path, SCALARS, table(), "test")
    words = [x.split("//")[0].strip() for x in path.read_text().splitlines()]
    first = words.index("@0") + 1
    got = [struct.unpack(">d", bytes.fromhex(w))[0] for w in words[first:first + 16]]
    assert got == [A, A3, 0.0, 0.0083, 0.0, C3, C5, C7, C3_G4, C5_G4, C7_G4, C3_G2, C5_G2, C7_G2,
                   TAU3_GATE, TAU5_GATE]


def drop_word(path, name):
    path.write_text("".join(x for x in path.read_text().splitlines(keepends=True)
                            if f"// {name} =" not in x))


@pytest.mark.parametrize("name", ["c7", "c3_g4", "c7_g2", "tau5_gate"])
def test_params_word_missing_fails(tmp_path, name):
    path = tmp_path / "params.mem"
    extract.write_params(path, SCALARS, table(), "test")
    drop_word(path, name)
    with pytest.raises(RecordError, match="missing"):
        extract.read_params(path)


@pytest.mark.parametrize("cut", [0.5, 0.99])
def test_params_truncated_fails(tmp_path, cut):
    path = tmp_path / "params.mem"
    extract.write_params(path, SCALARS, table(), "test")
    text = path.read_text()
    path.write_text(text[:int(cut * len(text))])
    with pytest.raises(RecordError):
        extract.read_params(path)


def model(tmp_path, name, **args):
    """The model in Icarus on the synthetic parameters; returns (t, vout) and vvp's output."""
    params = tmp_path / "p.mem"
    extract.write_params(params, SCALARS, table(), "test")
    tb = tmp_path / "tb.sv"
    tb.write_text(run.TB)
    vvp = tmp_path / "tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(vvp), str(ROOT / "model/bridge_afe.sv"), str(tb)],
                   check=True)
    out = tmp_path / f"{name}.txt"
    plus = [f"+bridge_afe_params={params}", f"+out={out}"] + [f"+{k}={v}" for k, v in args.items()]
    done = subprocess.run(["vvp", "-n", str(vvp)] + plus, capture_output=True, text=True, check=True)
    t, (v,) = read_wrdata(out, 1, t_end=args["tend"])
    return t, v, done.stdout


@pytest.mark.parametrize("chop, gain", [(1, A * (1 - 0.0083) * H0), (0, A * H0)])
def test_model_dc_gain(tmp_path, chop, gain):
    t, v, log = model(tmp_path, f"dc{chop}", mode="dc", code=16, chop=chop, v=5e-3, f=0,
                      tstep=500e-6, trec=0, tend=1e-3)
    assert "tb: errors = 0" in log
    before = v[(t > 400e-6) & (t < 500e-6)].mean()
    after = v[(t > 900e-6) & (t < 1e-3)].mean()
    # the law of G1 and G3 cancels at DC to (H0 - H0^3) c3 x^3
    assert (after - before) / 5e-3 == pytest.approx(gain, rel=1e-5)


def test_model_tone_is_the_filter(tmp_path):
    """|H| at f0 of code 31 is H0 Q: the table's f0 and Q reach the biquad."""
    f0 = table()[31]["f0"]
    t, v, _ = model(tmp_path, "tone", mode="tone", code=31, chop=0, v=1e-4, f=f0,
                    tstep=0, trec=0.99e-3, tend=1e-3 + 20 / f0)
    w = 2 * np.pi * f0 * t
    keep = t >= 1e-3
    basis = np.column_stack([np.cos(w[keep]), np.sin(w[keep]), np.ones(keep.sum())])
    (c, s, _), *_ = np.linalg.lstsq(basis, v[keep], rcond=None)
    assert np.hypot(c, s) / 1e-4 == pytest.approx(A * H0 * Q, rel=2e-3)


XTB = """\
`timescale 1ns / 1ps
module xtb;
    logic clk = 1'b0, chop_en = 1'b1;
    logic [4:0] trim = 5'd16;
    real vin = 1e-3, vout;
    bridge_afe dut (.clk, .chop_en, .trim, .vin, .vout);
    initial begin #25; forever #2500 clk = ~clk; end
    initial begin
        #10000 $display("known: %g %0d", vout, dut.errors);
        trim = 5'b1x000;
        #1000 $display("unknown: %g %0d", vout, dut.errors);
        trim = 5'd16;
        #1000 $display("known again: %g %0d", vout, dut.errors);
        $finish;
    end
endmodule
"""


def xmodel(tmp_path, params):
    tb = tmp_path / "xtb.sv"
    tb.write_text(XTB)
    vvp = tmp_path / "xtb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(vvp), str(ROOT / "model/bridge_afe.sv"), str(tb)],
                   check=True)
    return subprocess.run(["vvp", "-n", str(vvp), f"+bridge_afe_params={params}"],
                          capture_output=True, text=True)


def test_model_reports_unknown_trim(tmp_path):
    params = tmp_path / "p.mem"
    extract.write_params(params, SCALARS, table(), "test")
    out = xmodel(tmp_path, params).stdout
    assert "ERROR" in out and "trim 1x000" in out
    lines = dict(x.split(": ") for x in out.splitlines() if x.startswith(("known", "unknown")))
    assert lines["unknown"] == "nan 1"
    assert lines["known again"].split()[1] == "1" and lines["known again"].split()[0] != "nan"


ZTB = """\
`timescale 1ns / 1ps
module ztb;
    logic clk = 1'b0, chop_en = 1'b0;
    logic [4:0] trim = 5'd16;
    real vin = 12e-3, vout;
    bridge_afe dut (.clk, .chop_en, .trim, .vin, .vout);
    initial begin
        #1000000 $display("settled: %.15e %.15e %.15e", dut.z, dut.y, dut.q[16]);
        $finish;
    end
endmodule
"""


def law(x, c3, c5, c7):
    return x * (1 + c3 * x ** 2 + c5 * x ** 4 + c7 * x ** 6)


def settled(tmp_path, rows):
    """z, y and Q of the model at rest with 12 mV in, unchopped (ZTB)."""
    params = tmp_path / "p.mem"
    extract.write_params(params, SCALARS, rows, "test")
    tb = tmp_path / "ztb.sv"
    tb.write_text(ZTB)
    vvp = tmp_path / "ztb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(vvp), str(ROOT / "model/bridge_afe.sv"), str(tb)],
                   check=True)
    out = subprocess.run(["vvp", "-n", str(vvp), f"+bridge_afe_params={params}"],
                         capture_output=True, text=True, check=True).stdout
    line = next(x for x in out.splitlines() if x.startswith("settled:"))
    return (float(x) for x in line.split()[1:])


def test_model_g1_law_at_dc(tmp_path):
    """Settled, C1 holds H0 gm1(vd) = gm1(y); with H0 = 0.6 G1's law no longer cancels."""
    _, y, _ = settled(tmp_path, [dict(row, h0=0.6) for row in table()])
    vd = A * 12e-3 + A3 * 12e-3 ** 3
    assert law(y, C3, C5, C7) == pytest.approx(0.6 * law(vd, C3, C5, C7), rel=1e-9)
    assert abs(y / (0.6 * vd) - 1) > 0.01


def test_model_g4_g2_laws_at_dc(tmp_path):
    """Settled, C2 holds gm4(Q z) = gm2(y): G4's and G2's words reach their own cells.

    Their laws leave the DC gain alone, so node 1 is where they show: at y = 0.3 V it sits 4%
    off y, and the balance holds to 1e-9.
    """
    z, y, q = settled(tmp_path, table())
    assert q == pytest.approx(Q, rel=1e-12)
    assert abs(y) > 0.25
    assert law(q * z, C3_G4, C5_G4, C7_G4) == pytest.approx(law(y, C3_G2, C5_G2, C7_G2), rel=1e-9)
    assert abs(q * z / y - 1) > 0.03


def test_model_gate_charge_harmonics(tmp_path):
    """With every law linear, the gates' charge alone sets HD3 and HD5.

    Small-signal: the charges' currents enter C1 (G4's, from node 1) and C2 (four cells', from
    the output) at each harmonic, and reach y through w0/D(s) and s/D(s), D = s^2 + s w0/Q + w0^2.
    """
    tau3, tau5 = 1e-7, 1e-5
    scalars = dict(SCALARS, a3=0.0, c3=0.0, c5=0.0, c7=0.0, c3_g4=0.0, c5_g4=0.0, c7_g4=0.0,
                   c3_g2=0.0, c5_g2=0.0, c7_g2=0.0, tau3_gate=tau3, tau5_gate=tau5)
    params = tmp_path / "p.mem"
    extract.write_params(params, scalars, table(), "test")
    tb = tmp_path / "tb.sv"
    tb.write_text(run.TB)
    vvp = tmp_path / "tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(vvp), str(ROOT / "model/bridge_afe.sv"), str(tb)],
                   check=True)
    out = tmp_path / "tone.txt"
    args = dict(mode="tone", code=16, chop=0, v=8e-3, f=2.5e3, tstep=0, trec=0.99e-3, tend=5e-3)
    subprocess.run(["vvp", "-n", str(vvp), f"+bridge_afe_params={params}", f"+out={out}"]
                   + [f"+{k}={v}" for k, v in args.items()], capture_output=True, check=True)
    t, (v,) = read_wrdata(out, 1, t_end=5e-3)
    _, ratio = extract.tone_harmonics(t, v, 2.5e3, 1e-3, 10)

    # phasors of sin(h w t): x^3 and x^5 at 3w, x^5 at 5w
    w0, w = 2 * np.pi * F0, 2 * np.pi * 2.5e3
    d = lambda s: s * s + s * w0 / Q + w0 * w0  # noqa: E731
    s1 = 1j * w
    y = w0 * w0 * H0 * A * 8e-3 / d(s1)
    v1 = Q * w0 * (H0 * A * 8e-3 - y) / s1
    harm = {3: lambda x: -(tau3 * x ** 3 / 4 + 5 * tau5 * x ** 3 * abs(x) ** 2 / 16),
            5: lambda x: tau5 * x ** 5 / 16}
    for h, k in ((3, 1), (5, 3)):
        s = 1j * h * w
        out_h = -(4 * w0 / Q) * s * harm[h](y)
        node1_h = -(w0 / 3) * s * harm[h](v1)
        expected = abs((s * out_h + w0 * node1_h) / d(s)) / abs(y)
        # HD3 mixing back into HD5 is left out: 1% here
        assert ratio[k] == pytest.approx(expected, rel=0.02)


@pytest.mark.parametrize("cut", [None, 0.97])
def test_model_without_its_parameters_stops(tmp_path, cut):
    params = tmp_path / "p.mem"
    if cut:
        extract.write_params(params, SCALARS, table(), "test")
        text = params.read_text()
        params.write_text(text[:int(cut * len(text))])
    done = xmodel(tmp_path, params)
    assert done.returncode != 0 and "FATAL" in done.stdout + done.stderr


def test_model_without_a_law_word_stops(tmp_path):
    params = tmp_path / "p.mem"
    extract.write_params(params, SCALARS, table(), "test")
    drop_word(params, "c5_g2")
    done = xmodel(tmp_path, params)
    assert done.returncode != 0 and "missing or garbled" in done.stdout + done.stderr
