import os
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from afe import spice  # noqa: E402
from afe.wave import RecordError, read_wrdata  # noqa: E402
from trim import measure  # noqa: E402
from trim.search import TrimError, search  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
TRIM_TEMP = 27
CHECK_TEMPS = (27, -40, 105)


def env(name):
    value = os.environ.get(name)
    if not value:
        raise SystemExit(f"trim: {name} is not set (run as signoff's command bench)")
    return value


def header_without_temp(path):
    """The corner's header, less its .temp line: each deck here sets its own."""
    lines = Path(path).read_text().splitlines()
    return "\n".join(x for x in lines if not x.lower().startswith(".temp"))


def bias_dac_include():
    """bias_dac's schematic, where the configuration does not list it (lpf.toml draws lpf alone)."""
    netlist = Path(env("SIGNOFF_NETLIST")).read_text().lower()
    if ".subckt bias_dac " in netlist:
        return ""
    return f".include {ROOT / 'cells/bias_dac.spice'}"


def deck(code, temp, analysis, record):
    m = measure
    if analysis == "tran":
        stim = (f"Vdc vd1 0 PWL(0 {m.V_DC} {m.T_DC} {m.V_DC} {m.T_DC + 1e-6} {-m.V_DC} "
                f"{2 * m.T_DC} {-m.V_DC} {2 * m.T_DC + 1e-6} 0)\n"
                f"Vtone vd vd1 SIN(0 {m.V_TONE} {m.F_TONE} {2 * m.T_DC})")
        control = (f"tran 0.5u {m.T_END} 0 0.5u\n"
                   f"wrdata {record} v(outp)-v(outn)")
    else:
        stim = "Vdc vd 0 DC 0 AC 1"
        control = f"ac dec 100 1k 100k\nwrdata {record} mag(v(outp)-v(outn))"
    return f"""trim measurement: lpf with bias_dac, code {code}, {temp} C
{header_without_temp(env('SIGNOFF_HEADER'))}
.include {env('SIGNOFF_NETLIST')}
{bias_dac_include()}
.temp {temp}
.param vdd = {float(env('SIGNOFF_VDD'))} code = {code} rsrc = 1k
Vdd vdd 0 {{vdd}}
.include benches/lpf_fixture.inc
{stim}
.control
set num_threads=1
{control}
quit
.endc
.end
"""


def simulate(name, code, temp, analysis):
    work = Path(env("SIGNOFF_DIR"))
    record = work / f"{name}.txt"
    record.unlink(missing_ok=True)
    spice.run(work, name, deck(code, temp, analysis, record.name), timeout=1200)
    return record


def r_at(code):
    rec = simulate(f"tran_n{code}", code, TRIM_TEMP, "tran")
    res = measure.measure_record(rec)
    print(f"# code {code}: r = {res['r']:.5f}, A(DC) = {res['a_dc']:.5f}, "
          f"output offset = {1e3 * res['offset']:.3f} mV", flush=True)
    return res["r"]


def fc_at(code, temp):
    rec = simulate(f"ac_n{code}_t{temp}", code, temp, "ac")
    f, (mag,) = read_wrdata(rec, 1)
    return corner_frequency(f, mag)


def corner_frequency(f, mag):
    """The -3 dB frequency from H(0) = mag at the lowest frequency, log-interpolated."""
    h0 = mag[0]
    target = h0 / np.sqrt(2)
    below = np.nonzero(mag < target)[0]
    if h0 <= 0 or below.size == 0 or below[0] == 0:
        raise RecordError("the response does not cross -3 dB inside the swept range")
    k = below[0]
    lf, lm = np.log(f[k - 1:k + 1]), np.log(mag[k - 1:k + 1])
    return float(np.exp(lf[0] + (np.log(target) - lm[0]) * (lf[1] - lf[0]) / (lm[1] - lm[0])))


def main():
    try:
        code, table, count = search(r_at)
        fcs = {temp: fc_at(code, temp) for temp in CHECK_TEMPS}
        spread = {n: fc_at(n, TRIM_TEMP) for n in (0, 16, 31)}
    except (TrimError, RecordError, subprocess.TimeoutExpired) as err:
        print(f"trim failed: {err}", file=sys.stderr)
        return 1
    err_pct = max(abs(fc / measure.F_TONE - 1) * 100 for fc in fcs.values())
    for temp, fc in fcs.items():
        print(f"# code {code} at {temp} C: fc = {fc / 1e3:.4f} kHz")
    print(f"fc_err_pct = {err_pct:.4f}")
    print(f"measurements = {count}")
    print(f"code = {code}")
    for n, fc in spread.items():
        print(f"fc_n{n}_khz = {fc / 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
