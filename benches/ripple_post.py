import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from afe.wave import RecordError, read_wrdata, ripple_pp, window_mean  # noqa: E402

T_CLK = 5e-6
PERIODS = 4
T_END = 60e-6                                     # the deck's run; a shorter record is truncated


def ripple_figures(t, v):
    t1 = t[-1] - T_CLK / 2
    t0 = t1 - PERIODS * T_CLK
    pp = ripple_pp(t, v, T_CLK, t0, t1)
    drift = window_mean(t, v, t1 - T_CLK, t1) - window_mean(t, v, t0, t0 + T_CLK)
    return pp, drift


def main(folder):
    t, (v,) = read_wrdata(folder / "ripple_out.txt", 1, t_end=T_END)
    pp, drift = ripple_figures(t, v)
    print(f"ripple_mvpp = {pp * 1e3:.5f}")
    print(f"drift_mv = {drift * 1e3:.5f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(Path(os.environ.get("SIGNOFF_DIR", "."))))
    except (RecordError, OSError, ValueError) as err:
        print(f"ripple_post: {err}", file=sys.stderr)
        sys.exit(1)
