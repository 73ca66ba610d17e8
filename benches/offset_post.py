import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from afe.wave import RecordError, read_wrdata, window_mean  # noqa: E402

GAIN = 24.5
T_CLK = 5e-6
T0, T1 = 20e-6, 45e-6


def offset_figures(t, v):
    vos = window_mean(t, v, T0, T1) / GAIN
    drift = (window_mean(t, v, T0, T0 + T_CLK) - window_mean(t, v, T1 - T_CLK, T1)) / GAIN
    return vos, drift


def main(folder):
    t, (v,) = read_wrdata(folder / "offset_out.txt", 1, t_end=T1)
    vos, drift = offset_figures(t, v)
    print(f"vos_uv = {vos * 1e6:.4f}")
    print(f"vos_drift_uv = {drift * 1e6:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(Path(os.environ.get("SIGNOFF_DIR", "."))))
    except (RecordError, OSError, ValueError) as err:
        print(f"offset_post: {err}", file=sys.stderr)
        sys.exit(1)
