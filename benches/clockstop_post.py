import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from afe.wave import RecordError, read_wrdata, window_mean  # noqa: E402

T_CLK = 5e-6
PERIODS = 10
BAND = 0.01


def printed(log_text, name):
    found = re.findall(rf"^\s*{name}\s*=\s*(\S+)\s*$", log_text, re.M)
    if len(found) != 1:
        raise RecordError(f"run.log prints {name} {len(found)} times, expected once")
    return float(found[0])


def period_means(t, v, t0, t1):
    """One-period means on a 0.1-period grid of window starts from t0 to t1 - T_CLK."""
    cum_t = np.arange(t0, t[-1] + 1e-12, T_CLK / 200)
    u = np.interp(cum_t, t, v)
    c = np.concatenate(([0.0], np.cumsum(u)))
    n = 200
    starts = np.arange(0, len(u) - n + 1, 20)
    means = (c[starts + n] - c[starts]) / n
    return cum_t[starts] + T_CLK, means   # time at each window's end


def figures(t, v, clk, clkb, t_stop, t_restart, dvoc):
    ref = window_mean(t, v, t_stop - PERIODS * T_CLK, t_stop)
    if abs(ref) < 1e-6:
        raise RecordError("the output before the stop is zero: no signal reached it")
    during = (t >= t_stop) & (t <= t_restart)
    if np.count_nonzero(during) < 8:
        raise RecordError("the record holds too few points in the stop")
    vs = v[during]
    mid = 0.5 * (t_stop + t_restart)
    t_end, means = period_means(t, v, t_restart, t[-1])
    outside = np.abs(means - ref) > BAND * abs(ref)
    if not outside.any():
        settle = 0.0
    elif outside[-1]:
        settle = float("inf")
    else:
        last = np.nonzero(outside)[0][-1]
        settle = t_end[last + 1] - t_restart
    t_last = T_CLK * int(t[-1] / T_CLK + 1e-6)
    end = window_mean(t, v, t_last - PERIODS * T_CLK, t_last)
    return {
        "ref_mv": ref * 1e3,
        "gain_before": ref / dvoc,
        "stop_min_mv": float(vs.min()) * 1e3,
        "stop_max_mv": float(vs.max()) * 1e3,
        "stop_dev_pct": float(np.max(np.abs(vs - ref))) / abs(ref) * 100,
        "clk_held_v": float(np.interp(mid, t, clk)),
        "clkb_held_v": float(np.interp(mid, t, clkb)),
        "settle_us": (t[-1] - t_restart) * 1e6 if settle == float("inf") else settle * 1e6,
        "recovered": 0 if settle == float("inf") else 1,
        "end_err_pct": (end - ref) / ref * 100,
    }


def main(folder):
    log = (folder / "run.log").read_text()
    dvoc = printed(log, "dvoc_mv") * 1e-3
    t_stop = printed(log, "tstop_us") * 1e-6
    t_restart = printed(log, "trestart_us") * 1e-6
    t, (v, clk, clkb) = read_wrdata(folder / "clockstop_out.txt", 3)
    for name, value in figures(t, v, clk, clkb, t_stop, t_restart, dvoc).items():
        print(f"{name} = {value:.5g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(Path(os.environ.get("SIGNOFF_DIR", "."))))
    except (RecordError, OSError, ValueError) as err:
        print(f"clockstop_post: {err}", file=sys.stderr)
        sys.exit(1)
