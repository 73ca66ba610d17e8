import os
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from afe import spice as ngspice  # noqa: E402
from afe.wave import RecordError, read_wrdata, ripple_pp, window_mean  # noqa: E402
from model import extract  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CODE = 16                   # the reset code: chain runs, G1's law and the model's runs
V_DC = 5e-3                 # bridge signal of the chopped runs and of the model's step, V
# bridge signal sweep, V: no point at 0 V, where gmin stepping once converged on a wrong
# solution (doc/failures.md); 2 mV steps, as every point needs gmin stepping under signoff's init
SWEEP = (-15e-3, 15e-3, 2e-3)
FULL_SCALE = 10.5e-3          # the chain's gain is fitted within +-10 mV: the filter compresses past it
T_CHOP = 60e-6              # each chopped run; the filter starts 0.9% off (unchopped op)
WIN = (40e-6, 60e-6)        # four whole clock periods, where that start is within 0.04%
G1_SWEEP = (-0.32, 0.32, 0.02)      # each cell's differential input, V (full scale 0.245)
GATE_POINTS = np.round(np.arange(-0.24, 0.2401, 0.02), 3)  # G2's input for its gate charge, V
AC = (25, 100.0, 60e3)      # points a decade, start, stop (Hz)
F_CLK = 200e3
F_TONE, V_TONE = 2.5e3, 8e-3        # THD: 16 mV peak to peak
TONE_START, TONE_PERIODS = 1e-3, 10
T_MODEL_STEP, T_MODEL_END = 500e-6, 1e-3


def env(name):
    value = os.environ.get(name)
    if not value:
        raise SystemExit(f"model: {name} is not set (run as signoff's command bench)")
    return value


def work():
    return Path(env("SIGNOFF_DIR"))


def head(title):
    return f"""{title}
.include {env('SIGNOFF_HEADER')}
.include {env('SIGNOFF_NETLIST')}
"""


def deck_chain_dc():
    lo, hi, step = SWEEP
    return head("model extraction: the unchopped chain, DC sweep of the bridge signal") + f"""\
.param drarm = 0 tstep = 1 tedge = 1u duty = 0.5 chop = 0 code = {CODE}
Vdd vdd 0 {{vdd}}
Vbr vbr 0 {{vdd}}
.include benches/chain_fixture.inc
.include benches/chain_word.inc
* clocks held as at t = 0, as dc_gain.sp holds them for a transient operating point
.param tstop = 0.5n trestart = 1 clkhold = 0 clkbhold = 1
.save v(xdut.aop) v(xdut.aon) v(outp) v(outn)
.control
set num_threads=1
optran 1 1 1 1u 400u 0
dc Vsig {lo} {hi} {step}
wrdata chain_dc.txt v(xdut.aop)-v(xdut.aon) v(outp)-v(outn)
quit
.endc
.end
"""


def deck_chain_tran():
    # Vsig sits in series with inp, so the bridge signal is -Vsig
    return head("model extraction: the chopped chain at +-5 mV") + f"""\
.param drarm = 0 tstep = 1 tedge = 1u duty = 0.5 chop = 1 code = {CODE}
Vdd vdd 0 {{vdd}}
Vbr vbr 0 {{vdd}}
.include benches/chain_fixture.inc
.include benches/chain_word.inc
.options method=gear klu
.save v(xdut.cop) v(xdut.con) v(outp) v(outn) v(clk)
.control
set num_threads=1
* where Newton and the steppings fail (ss_cold), a 400 us transient operating point, as the
* noise and dc_gain benches take: the default 10 us one left the filter unsettled, and the
* chain's gain over 40 to 60 us read 23.24 against 24.52 settled (step bench)
optran 1 1 1 1u 400u 0
alter Vsig dc = {-V_DC}
tran 100n {T_CHOP} 0 100n
wrdata chop_pos.txt v(xdut.con)-v(xdut.cop) v(outp)-v(outn) v(clk)
alter Vsig dc = {V_DC}
tran 100n {T_CHOP} 0 100n
wrdata chop_neg.txt v(xdut.con)-v(xdut.cop) v(outp)-v(outn) v(clk)
quit
.endc
.end
"""


def trim_lines(code, vdd):
    return [f"alter Vt{b} dc = {vdd if (code >> b) & 1 else 0}" for b in range(5)]


def deck_lpf():
    vdd = float(env("SIGNOFF_VDD"))
    lo, hi, step = G1_SWEEP
    per_dec, f_lo, f_hi = AC
    steps = []
    for n in range(extract.CODES):
        steps += trim_lines(n, vdd) + [f"ac dec {per_dec} {f_lo} {f_hi}",
                                       f"wrdata ac_{n}.txt mag(v(outp)-v(outn))"]
    # G2's gate capacitance, one .ac point at the tone for each input and a row of g2_gate.txt
    # each. The filter's own source is off meanwhile because its common modes feed the copies.
    gate = ["alter @Vi[acmag] = 0", "alter @Vx[acmag] = 1", "set appendwrite",
            "foreach vg " + " ".join(f"{v:g}" for v in GATE_POINTS), "alter Vx dc = $vg",
            f"ac lin 1 {F_TONE:g} {F_TONE:g}", "wrdata g2_gate.txt imag(i(V2gp)) imag(i(V2gn))",
            "end", "unset appendwrite", "alter Vx dc = 0", "alter @Vx[acmag] = 0",
            "alter @Vi[acmag] = 1"]
    control = "\n".join(trim_lines(CODE, vdd) + [
        f"dc Vx {lo} {hi} {step}", "wrdata g1_dc.txt i(Vhp) i(Vhn)",
        "wrdata g4_dc.txt i(V4p) i(V4n)", "wrdata g2_dc.txt i(V2p) i(V2n)"] + gate + steps)
    return head("model extraction: lpf with bias_dac at every code; G1, G4 and G2 alone") + f"""\
.param code = 0 rsrc = 1k
Vdd vdd 0 {{vdd}}
Vi vd 0 DC 0 AC 1
.include benches/lpf_fixture.inc
* the trim word from sources on the pins (code 0 leaves the fixture's drivers at 0 V behind
* their 1 kOhm), so that alter steps the code without a reset, which re-reads the kit
Vt4 trim4 0 0
Vt3 trim3 0 0
Vt2 trim2 0 0
Vt1 trim1 0 0
Vt0 trim0 0 0
* G1 alone: a k = 3 gm_cell on its own bias_dac and reference (itail1: 3 I(N)), vtune and cmc
* copied from the filter's, outputs held at node 1's common mode; i(Vhp) - i(Vhn) is 2 i
Biref2 0 iref2 I = 1u*(temper + 273.15)/300.15
Riref2 iref2 0 50meg
Xdac2 vdd 0 iref2 trim4 trim3 trim2 trim1 trim0 vdd it1c it2c vdd it4c vdd vdd vdd vcm2 bias_dac
Evt vtc 0 xlpf.vtune 0 1
Ecm1 cmc1 0 xlpf.cm1 0 1
Bhc hcm 0 V = (v(xlpf.n1p) + v(xlpf.n1n))/2
Vx vx 0 0
Ecg cg 0 vdd 0 0.5
Egp gip cg vx 0 0.5
Egn gin cg vx 0 -0.5
XG1c vdd 0 gip gin gop gon vcm vtc it1c cmc1 cmoc gm_cell k=3
Vhp gop hcm 0
Vhn gon hcm 0
* G4 and G2 alone: k = 1 cells on the same bias_dac's itail4 and itail2 (I(N) each), cmc copied
* from the filter's cm2, outputs held at the output's common mode; G4's input at node 1's common
* mode, G2's at the output's, through V2gp and V2gn for its gate current
Ecm2 cmc2 0 xlpf.cm2 0 1
Boc ocm 0 V = (v(outp) + v(outn))/2
E4p g4p hcm vx 0 0.5
E4n g4n hcm vx 0 -0.5
XG4c vdd 0 g4p g4n g4op g4on vcm vtc it4c cmc2 cmo4c gm_cell
V4p g4op ocm 0
V4n g4on ocm 0
E2p g2p ocm vx 0 0.5
E2n g2n ocm vx 0 -0.5
V2gp g2p g2pg 0
V2gn g2n g2ng 0
XG2c vdd 0 g2pg g2ng g2op g2on vcm vtc it2c cmc2 cmo2c gm_cell
V2p g2op ocm 0
V2n g2on ocm 0
.save v(outp) v(outn) i(Vhp) i(Vhn) i(V4p) i(V4n) i(V2p) i(V2n) i(V2gp) i(V2gn)
.control
set num_threads=1
{control}
quit
.endc
.end
"""


def spice(name, text):
    took = ngspice.run(work(), name, text, timeout=1500)
    print(f"# ngspice {name}: {took:.1f} s", flush=True)
    return took


TB = """\
// model bench, written by model/run.py: a DC step or a tone into bridge_afe, (t, vout) out
`timescale 1ns / 1ps
module tb;
    logic clk = 1'b0, chop_en;
    logic [4:0] trim;
    real vin = 0.0, vout, v, f, t_step, t_rec, t_end, t;
    int code, chop, fd;
    string mode, out;
    bridge_afe dut (.clk, .chop_en, .trim, .vin, .vout);
    // 200 kHz, edges 25 ns off the model's 50 ns steps
    initial begin #25; forever #2500 clk = ~clk; end
    initial begin
        if (!($value$plusargs("mode=%s", mode) && $value$plusargs("code=%d", code)
              && $value$plusargs("chop=%d", chop) && $value$plusargs("v=%g", v)
              && $value$plusargs("f=%g", f) && $value$plusargs("tstep=%g", t_step)
              && $value$plusargs("trec=%g", t_rec) && $value$plusargs("tend=%g", t_end)
              && $value$plusargs("out=%s", out)))
            $fatal(1, "tb: plusargs missing");
        chop_en = chop[0];
        trim = code[4:0];
        fd = $fopen(out, "w");
        if (fd == 0) $fatal(1, "tb: cannot write %s", out);
        #25;
        forever begin
            t = $realtime * 1e-9;
            if (t >= t_rec) $fwrite(fd, "%.9e %.12e\\n", t, vout);
            if (t >= t_end) begin
                $fclose(fd);
                $display("tb: errors = %0d", dut.errors);
                $finish;
            end
            vin = mode == "tone" ? v * $sin(6.283185307179586 * f * t) : (t >= t_step ? v : 0.0);
            #50;
        end
    end
endmodule
"""


def model_run(vvp, params, name, **args):
    folder = work()
    record = folder / f"{name}.txt"
    record.unlink(missing_ok=True)
    plus = [f"+bridge_afe_params={params}", f"+out={record}"] + [f"+{k}={v}" for k, v in args.items()]
    done = subprocess.run(["vvp", "-n", str(vvp)] + plus, cwd=folder, capture_output=True,
                          text=True, timeout=600)
    text = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(text)
    if done.returncode != 0 or "ERROR" in text or "tb: errors = 0" not in text:
        raise RecordError(f"model run {name}: vvp exit {done.returncode}: {text.strip()[-300:]}")
    return record


def compile_with_model(folder, name, text):
    """A testbench (text) and the model compiled by Icarus in folder; returns the vvp file."""
    tb = folder / f"{name}.sv"
    tb.write_text(text)
    vvp = folder / f"{name}.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-o", str(vvp), str(ROOT / "model/bridge_afe.sv"),
                           str(tb)], capture_output=True, text=True, timeout=300)
    if done.returncode != 0:
        raise RecordError(f"iverilog: {done.stdout}{done.stderr}")
    return vvp


def model_gain(vvp, params, name, chop):
    record = model_run(vvp, params, name, mode="dc", code=CODE, chop=chop, v=V_DC, f=0,
                       tstep=T_MODEL_STEP, trec=0, tend=T_MODEL_END)
    t, (v,) = read_wrdata(record, 1, t_end=T_MODEL_END)
    before = window_mean(t, v, T_MODEL_STEP - 100e-6, T_MODEL_STEP)
    after = window_mean(t, v, T_MODEL_END - 100e-6, T_MODEL_END)
    return (after - before) / V_DC, t, v


def simulate():
    took = [spice("chain_dc", deck_chain_dc()), spice("chain_tran", deck_chain_tran()),
            spice("lpf", deck_lpf())]
    print(f"# ngspice total: {sum(took):.1f} s", flush=True)


def evaluate():
    """Parameters from the records in SIGNOFF_DIR, the model's runs and the figures."""
    folder = work()
    # amplifier, unchopped: the bridge signal is -Vsig, and lpf takes the OTA outputs crossed,
    # so its input is aon - aop
    lo, hi, step = SWEEP
    vsig, (v_amp, v_out) = read_wrdata(folder / "chain_dc.txt", 2, t_end=hi)
    if vsig.size != int(round((hi - lo) / step)) + 1:
        raise RecordError(f"chain_dc.txt: {vsig.size} sweep points")
    x = -vsig
    amp = extract.amplifier(x, -v_amp)
    # the filter compresses past full scale (+-10 mV): the chain's own gain from within it
    fs = np.abs(x) <= FULL_SCALE
    chain_open = extract.amplifier(x[fs], v_out[fs])["a"]

    # amplifier, chopped, and the chain's reference gain
    vdd = float(env("SIGNOFF_VDD"))
    pos = read_wrdata(folder / "chop_pos.txt", 3, t_end=T_CHOP)
    neg = read_wrdata(folder / "chop_neg.txt", 3, t_end=T_CHOP)
    (dp, sqp), (dn, sqn) = (extract.chopped(t, vd, clk, *WIN, vdd / 2)
                            for t, (vd, _, clk) in (pos, neg))
    op, on = (window_mean(t, vo, *WIN) for t, (_, vo, _) in (pos, neg))
    a_chop = (dp - dn) / (2 * V_DC)
    chain_gain = (op - on) / (2 * V_DC)
    if a_chop <= 0 or chain_gain <= 0:
        raise RecordError(f"chopped gains {a_chop:.4g}, {chain_gain:.4g}: the sign is lost")
    ripple = max(ripple_pp(t, vo, 1 / F_CLK, WIN[0] + 2.5e-6, WIN[1] - 2.5e-6)
                 for t, (_, vo, _) in (pos, neg))

    # filter: the .ac table and the laws of G1, G4 and G2
    f_hi = AC[2]
    table = [extract.biquad(*extract.read_ac(folder / f"ac_{n}.txt", f_hi))
             for n in range(extract.CODES)]
    fcs = np.array([row["fc"] for row in table])
    if np.any(np.diff(fcs) <= 0):
        raise RecordError("fc does not rise with the code: the trim word did not step")
    # each law at the THD tone's swing at its cell's input: G1 sees the chopped amplifier's
    # output, G2 and G3 (and the output's gates) the output, G4 node 1
    row = table[CODE]
    u = F_TONE / row["f0"]
    swing_g1 = a_chop * V_TONE
    swing_out = swing_g1 * row["h0"] / abs(1 - u * u + 1j * u / row["q"])
    swing_node1 = swing_out * abs(1 + 1j * u * row["q"])
    laws = {}
    for cell, swing in (("g1", swing_g1), ("g4", swing_node1), ("g2", swing_out)):
        vx, (ip, i_n) = read_wrdata(folder / f"{cell}_dc.txt", 2, t_end=G1_SWEEP[1])
        laws[cell] = extract.gm_law(vx, (ip - i_n) / 2, swing)
    f, (ip, i_n) = read_wrdata(folder / "g2_gate.txt", 2)
    if f.size != GATE_POINTS.size:
        raise RecordError(f"g2_gate.txt: {f.size} points, expected {GATE_POINTS.size}")
    gate = extract.charge_law(GATE_POINTS, (ip - i_n) / 2 / (2 * np.pi * f), swing_out)
    tau_gate = gate["c0"] / laws["g2"]["g"]

    params = {"a": amp["a"], "a3": amp["a3"], "vos": (sqp + sqn) / 2 / amp["a"],
              "s": 1 - a_chop / amp["a"], "vres": (dp + dn) / 2 / amp["a"],
              "tau3_gate": tau_gate * gate["c3"], "tau5_gate": tau_gate * gate["c5"]}
    for cell, suffix in (("g1", ""), ("g4", "_g4"), ("g2", "_g2")):
        for c in ("c3", "c5", "c7"):
            params[c + suffix] = laws[cell][c]
    corner = f"{env('SIGNOFF_CORNER')}: {vdd} V, {env('SIGNOFF_TEMP')} C"
    mem = folder / "bridge_afe_params.mem"
    extract.write_params(mem, params, table,
                         f"bridge_afe model parameters at {corner}, model/extract.py")

    # the model in Icarus
    vvp = compile_with_model(folder, "tb_model", TB)
    gain, t, v = model_gain(vvp, mem, "model_dc", 1)
    gain_open, *_ = model_gain(vvp, mem, "model_dc_unchopped", 0)
    model_ripple = ripple_pp(t, v, 1 / F_CLK, T_MODEL_END - 40e-6, T_MODEL_END - 2.5e-6)
    t_end = TONE_START + TONE_PERIODS / F_TONE
    record = model_run(vvp, mem, "model_tone", mode="tone", code=CODE, chop=1, v=V_TONE, f=F_TONE,
                       tstep=0, trec=TONE_START - 10e-6, tend=t_end)
    t, (v,) = read_wrdata(record, 1, t_end=t_end)
    thd = extract.thd_dbc(t, v, F_TONE, TONE_START, TONE_PERIODS)

    err = abs(gain - chain_gain) / chain_gain * 100
    err_open = abs(gain_open - chain_open) / chain_open * 100
    print(f"# amplifier: A = {amp['a']:.5f} V/V, a3 = {amp['a3']:.4g} V/V^3, unchopped offset "
          f"{amp['vos'] * 1e6:.3f} uV; chopped gain {a_chop:.5f} V/V, s = {params['s'] * 100:.3f} %, "
          f"vos = {params['vos'] * 1e6:.3f} uV, vres = {params['vres'] * 1e6:.3f} uV")
    print(f"# tone swing at G1 {swing_g1 * 1e3:.2f} mV, at the output {swing_out * 1e3:.2f} mV, "
          f"at node 1 {swing_node1 * 1e3:.2f} mV")
    for cell, law in laws.items():
        print(f"# {cell.upper()} at code {CODE}: G = {law['g'] * 1e6:.4f} uS, c3 = {law['c3']:.4g} /V^2, "
              f"c5 = {law['c5']:.4g} /V^4, c7 = {law['c7']:.4g} /V^6")
    print(f"# G2's gate: C = {gate['c0'] * 1e12:.4f} pF (tau {tau_gate * 1e9:.2f} ns), "
          f"c3 = {gate['c3']:.4g} /V^2, c5 = {gate['c5']:.4g} /V^4")
    for n, r in enumerate(table):
        print(f"# lpf code {n}: H0 = {r['h0']:.5f}, f0 = {r['f0']:.1f} Hz, Q = {r['q']:.4f}, "
              f"fc = {r['fc']:.1f} Hz (record {r['fc_interp']:.1f} Hz)")
    print(f"# unchopped DC gain: model {gain_open:.5f}, transistors {chain_open:.5f} V/V, "
          f"error {err_open:.4f} %")
    print(f"# ripple at +-{V_DC * 1e3:g} mV: transistors {ripple * 1e3:.4f} mV pp, "
          f"model {model_ripple * 1e3:.4f} mV pp")
    print(f"model_gain = {gain:.5f}")
    print(f"chain_gain = {chain_gain:.5f}")
    print(f"gain_err_pct = {err:.4f}")
    print(f"thd_dbc = {thd:.2f}")


def main():
    simulate()
    evaluate()
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RecordError, OSError, ValueError, subprocess.TimeoutExpired) as err:
        print(f"model failed: {err}", file=sys.stderr)
        sys.exit(1)
