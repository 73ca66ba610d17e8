import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from afe.wave import RecordError, read_wrdata  # noqa: E402
from model import run  # noqa: E402

DT = 50e-9                  # the model's step (DT_NS); one stream sample a step
FS = 1 / DT

TB = """\
// stream bench, written by model/stream.py: vin from a stream of doubles, (t, vout) out
`timescale 1ns / 1ps
module tb;
    logic clk = 1'b0, chop_en;
    logic [4:0] trim;
    logic [63:0] w;
    real vin = 0.0, vout;
    int code, chop, every, steps, fi, fo, got, k;
    string stream, out;
    bridge_afe dut (.clk, .chop_en, .trim, .vin, .vout);
    // 200 kHz, edges 25 ns off the model's 50 ns steps (as model/run.py's bench)
    initial begin #25; forever #2500 clk = ~clk; end
    initial begin
        if (!($value$plusargs("code=%d", code) && $value$plusargs("chop=%d", chop)
              && $value$plusargs("stream=%s", stream) && $value$plusargs("out=%s", out)
              && $value$plusargs("every=%d", every) && $value$plusargs("steps=%d", steps)))
            $fatal(1, "tb: plusargs missing");
        chop_en = chop[0];
        trim = code[4:0];
        fi = $fopen(stream, "r");
        if (fi == 0) $fatal(1, "tb: cannot read %s", stream);
        fo = $fopen(out, "w");
        if (fo == 0) $fatal(1, "tb: cannot write %s", out);
        #25;
        // row k holds vout after the model step that took sample k - 1
        for (k = 0; k < steps; k++) begin
            if (k % every == 0) $fwrite(fo, "%.9e %.12e\\n", $realtime * 1e-9, vout);
            got = $fscanf(fi, "%h", w);
            if (got != 1 || $isunknown(w))
                $fatal(1, "tb: %s: sample %0d missing or garbled", stream, k);
            vin = $bitstoreal(w);
            #50;
        end
        got = $fscanf(fi, "%h", w);
        if (got == 1) $fatal(1, "tb: %s holds more than %0d samples", stream, steps);
        $fclose(fo);
        $display("tb: samples = %0d", k);
        $display("tb: errors = %0d", dut.errors);
        $finish;
    end
endmodule
"""


def compile_tb(folder):
    """The stream bench and the model compiled in folder; returns the vvp file."""
    folder = Path(folder).resolve()            # model_run runs vvp in the folder
    folder.mkdir(parents=True, exist_ok=True)
    return run.compile_with_model(folder, "tb_stream", TB)


def write_stream(path, x):
    """x as IEEE doubles, 16 hex digits a line (the bit pattern $bitstoreal takes)."""
    x = np.ascontiguousarray(x, dtype=np.float64)
    if x.ndim != 1 or not np.all(np.isfinite(x)):
        raise ValueError("stream: not a finite 1-D record")
    Path(path).write_text("".join(f"{w:016x}\n" for w in x.view(np.uint64).tolist()))


def read_record(path, rows, dt):
    """(t, v) of a stream bench record: exactly `rows` rows on a uniform grid of dt, or it fails."""
    t, (v,) = read_wrdata(path, 1)
    if t.size != rows:
        raise RecordError(f"{path}: {t.size} rows, expected {rows}")
    if not np.allclose(np.diff(t), dt, rtol=0, atol=1e-3 * dt):   # times are %.9e
        raise RecordError(f"{path}: not a uniform grid of {dt:.3g} s")
    return t, v


def model_stream(vvp, params, name, x, every, code=run.CODE, chop=1):
    """x into the model's vin, one sample a step; returns (t, vout) every `every` steps.

    The run is model/run.py's model_run in vvp's folder: its checks (vvp's exit, no ERROR,
    no unknown control in the model) hold, and read_record's.
    """
    folder = Path(vvp).resolve().parent
    params = Path(params).resolve()
    if len(x) % every:
        raise ValueError(f"stream of {len(x)} samples is not whole records of {every}")
    samples = folder / f"{name}.stream"
    write_stream(samples, x)
    os.environ["SIGNOFF_DIR"] = str(folder)      # model_run's folder
    record = run.model_run(vvp, params, name, code=code, chop=chop, stream=samples,
                           every=every, steps=len(x))
    t, v = read_record(record, len(x) // every, every * DT)
    samples.unlink()                             # 17 bytes a sample; remade from the seed
    return t, v
