import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from afe.wave import RecordError, read_wrdata  # noqa: E402
from model.extract import tone_harmonics  # noqa: E402

F_TONE, V_TONE = 2.5e3, 8e-3
T_END = 950e-6
PERIODS = 2


def main(folder):
    t, (v,) = read_wrdata(folder / "thd_out.txt", 1, t_end=T_END)
    amplitude, ratio = tone_harmonics(t, v, F_TONE, T_END - PERIODS / F_TONE, PERIODS)
    print(f"tone_gain = {amplitude / V_TONE:.5f}")
    print(f"thd_dbc = {10 * np.log10(np.sum(ratio ** 2)):.2f}")
    print(f"hd2_dbc = {20 * np.log10(ratio[0]):.2f}")
    print(f"hd3_dbc = {20 * np.log10(ratio[1]):.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(Path(os.environ.get("SIGNOFF_DIR", "."))))
    except (RecordError, OSError, ValueError) as err:
        print(f"thd_post: {err}", file=sys.stderr)
        sys.exit(1)
