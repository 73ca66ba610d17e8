import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model.extract import CODES, write_params  # noqa: E402

SCALARS = {"a": 24.8, "a3": 0.0, "vos": 0.0, "s": 0.008, "vres": 0.0, "c3": 0.0, "c5": 0.0,
           "c7": 0.0, "c3_g4": 0.0, "c5_g4": 0.0, "c7_g4": 0.0, "c3_g2": 0.0, "c5_g2": 0.0,
           "c7_g2": 0.0, "tau3_gate": 0.0, "tau5_gate": 0.0}
H0, Q = 1.0, 0.7071
F0_0, F0_STEP = 5800.0, 340.0      # f0(N) = 5.8 kHz + N x 340 Hz, close to the tt table


def table():
    return [{"f0": F0_0 + n * F0_STEP, "q": Q, "h0": H0} for n in range(CODES)]


def write(path):
    write_params(path, SCALARS, table(),
                 "written by tb/model_params.py for tb/afe_ctrl_tb.sv: round values, not a corner")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: python3 tb/model_params.py FILE")
    write(sys.argv[1])
