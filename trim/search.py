import math

from trim.measure import THRESHOLD

BITS = 5
CODE_MAX = (1 << BITS) - 1


class TrimError(RuntimeError):
    """The trim has no valid result."""


def search(measure):
    """measure(code) -> r. Returns (code, r table {code: r}, number of measurements)."""
    table = {}

    def r_of(code):
        if code not in table:
            r = measure(code)
            if not (isinstance(r, float) and math.isfinite(r) and r > 0):
                raise TrimError(f"code {code}: measurement gave {r!r}")
            table[code] = r
        return table[code]

    code = 0
    for bit in reversed(range(BITS)):
        trial = code | (1 << bit)
        if r_of(trial) < THRESHOLD:
            code = trial
    if code == CODE_MAX:
        raise TrimError(f"r(31) = {table[CODE_MAX]:.4f} < 1/sqrt(2): the corner stays below "
                        "10 kHz at every code")
    below, above = code, code + 1
    r_below, r_above = r_of(below), r_of(above)
    if r_below >= THRESHOLD:
        raise TrimError(f"r(0) = {r_below:.4f} >= 1/sqrt(2): the corner stays above 10 kHz "
                        "at every code")
    if r_above < THRESHOLD:
        raise TrimError(f"r({above}) = {r_above:.4f} < 1/sqrt(2) above r({below}): r(N) is "
                        "not monotonic, so no crossing is defined")
    err_below = abs(20 * math.log10(r_below / THRESHOLD))
    err_above = abs(20 * math.log10(r_above / THRESHOLD))
    pick = below if err_below < err_above else above
    if pick in (0, CODE_MAX):
        raise TrimError(f"the nearest code is {pick}, a rail: no trim range left")
    return pick, table, len(table)
