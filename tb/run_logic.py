import importlib.util
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "afe_ctrl.sv"
BENCH = ROOT / "tb" / "afe_ctrl_tb.sv"
RESET = ROOT / "tb" / "afe_ctrl_reset_tb.sv"
MODEL = ROOT / "model" / "bridge_afe.sv"
PARAMS = ROOT / "tb" / "model_params.py"
SEEDS = (1, 2, 3)


class RunError(Exception):
    pass


def write_params(work):
    """The model's parameter file, written afresh by tb/model_params.py (model/extract.py's writer)."""
    path = work / "afe_ctrl_tb_params.mem"
    if path.exists():
        path.unlink()
    try:
        spec = importlib.util.spec_from_file_location("model_params", PARAMS)
        gen = importlib.util.module_from_spec(spec)
        spec.loader.exec_module(gen)
        gen.write(path)
    except Exception as e:                        # an import (numpy, scipy) or the writer
        raise RunError(f"{PARAMS.name} could not write {path}: {type(e).__name__}: {e}") from None
    if not path.is_file():
        raise RunError(f"{PARAMS.name} wrote no {path}")
    return path


def compile_bench(tb, work, *extra):
    out = work / (tb.stem + ".vvp")
    if out.exists():
        out.unlink()
    cmd = ["iverilog", "-g2012", "-Wall", "-o", str(out), str(tb), str(RTL), *map(str, extra)]
    r = subprocess.run(cmd, capture_output=True, text=True)
    (work / (tb.stem + ".compile.log")).write_text(" ".join(cmd) + "\n" + r.stdout + r.stderr)
    if r.returncode != 0 or not out.exists():
        raise RunError(f"compile of {tb.name} failed (exit {r.returncode}):\n{r.stdout}{r.stderr}")
    return out


def start_bench(vvp, args, log):
    """vvp started with its output into log (not a pipe, so that the runs side by side never wait)."""
    cmd = ["vvp", "-n", str(vvp), *args]
    with open(log, "w") as f:
        f.write(" ".join(cmd) + "\n")
        f.flush()
        return cmd, log, subprocess.Popen(cmd, stdout=f, stderr=subprocess.STDOUT)


def end_bench(job):
    cmd, log, proc = job
    proc.wait()
    text = log.read_text()
    if proc.returncode != 0:
        raise RunError(f"{' '.join(cmd)} exited {proc.returncode}; see {log}")
    if "$finish called" not in text:
        raise RunError(f"{' '.join(cmd)} ended without $finish; see {log}")
    return text


def figure(text, name, log):
    hits = re.findall(rf"^{name} = (\d+)\s*$", text, re.M)
    if len(hits) != 1:
        raise RunError(f"{log}: {len(hits)} lines '{name} = N', one expected")
    return int(hits[0])


def main():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise RunError(f"{tool} is not on PATH")
    for f in (RTL, BENCH, RESET, MODEL, PARAMS):
        if not f.is_file():
            raise RunError(f"{f} is missing")
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()
    work.mkdir(parents=True, exist_ok=True)

    params = write_params(work)
    bench = compile_bench(BENCH, work, MODEL)
    reset = compile_bench(RESET, work)

    jobs = [start_bench(bench, [f"+seed={seed}", f"+bridge_afe_params={params}"],
                        work / f"afe_ctrl_tb.seed{seed}.log") for seed in SEEDS]
    reset_job = start_bench(reset, [], work / "afe_ctrl_reset_tb.log")
    try:
        texts = [end_bench(job) for job in jobs]
        text = end_bench(reset_job)
    finally:
        for job in jobs + [reset_job]:            # after a failure: the runs still going
            if job[2].poll() is None:
                job[2].kill()
                job[2].wait()

    failures = 0
    for seed, out, job in zip(SEEDS, texts, jobs):
        n = figure(out, "failures", job[1])
        for line in [ln for ln in out.splitlines() if ln.startswith("FAIL")][:10]:
            print(f"seed {seed}: {line}", file=sys.stderr)
        failures += n

    log = reset_job[1]
    unknowns = figure(text, "reset_unknowns", log)
    mismatches = figure(text, "reset_mismatches", log)
    if mismatches:
        print(f"reset test: {mismatches} checks with known outputs other than 16/1, counted as failures",
              file=sys.stderr)

    print(f"failures = {failures + mismatches}")
    print(f"reset_unknowns = {unknowns}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RunError, OSError) as e:
        print(f"run_logic: {e}", file=sys.stderr)
        sys.exit(1)
