"""Plot the step bench's output record: doc/plots/step_tt.png.

Reads the record that `signoff sim signoff/bridge_afe.toml step --corner tt` leaves
(build/signoff/bridge_afe.sim.step/spec/step/tt/step_out.txt) and draws v(outp) - v(outn)
with the 24.5 x dvoc target and its 5% band. The PNG is generated: rerun this after the run.
"""
import re
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from afe.wave import read_wrdata  # noqa: E402

RUN = ROOT / "build/signoff/bridge_afe.sim.step/spec/step/tt"


def main():
    log = (RUN / "run.log").read_text()
    dvoc = float(re.search(r"^dvoc_mv = (\S+)", log, re.M).group(1)) * 1e-3
    t_step = float(re.search(r"^tstep_us = (\S+)", log, re.M).group(1)) * 1e-6
    t, (v,) = read_wrdata(RUN / "step_out.txt", 1)
    before = v[(t > t_step - 50e-6) & (t < t_step)].mean()
    target = before + 24.5 * dvoc
    fig, ax = plt.subplots(figsize=(6, 3.2), dpi=100)
    ax.plot((t - t_step) * 1e6, v * 1e3, lw=0.8, label="v(outp) - v(outn)")
    ax.axhline(target * 1e3, color="k", lw=0.6, ls="--", label="24.5 x dvoc")
    ax.axhspan((before + 0.95 * 24.5 * dvoc) * 1e3, (before + 1.05 * 24.5 * dvoc) * 1e3,
               color="g", alpha=0.15, label="5% band")
    ax.set_xlabel("time after the bridge step (us)")
    ax.set_ylabel("output (mV)")
    ax.set_title(f"bridge step {dvoc * 1e3:.2f} mV, tt 1.8 V 27 C, code 16 (schematic)", fontsize=9)
    ax.legend(fontsize=8, loc="lower right")
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(ROOT / "doc/plots/step_tt.png")


if __name__ == "__main__":
    main()
