"""stb loads the OTA with the top level's wire estimates on its own nets; keep the two in step."""
import re

from conftest import ROOT

# top-level net -> the net stb gives it
NETS = {"aop": "outp", "aon": "outn", "cip": "ip", "cin": "in", "vcm": "vcmd",
        "ibias_ota": "ibias"}


def wires(path):
    found = {}
    for line in (ROOT / path).read_text().splitlines():
        m = re.match(r"(Cw_\w+)\s+(\S+)\s+(\S+)\s+(\S+)", line)
        if m:
            found[m.group(1)] = (m.group(2), m.group(4).lower())
    return found


def test_stb_has_every_top_level_wire_estimate():
    top = wires("cells/bridge_afe.spice")
    stb = wires("benches/stb.sp")
    assert len(top) == 17
    assert stb == {name: (NETS.get(net, net), value) for name, (net, value) in top.items()}
