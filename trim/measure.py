import math

from afe.wave import RecordError, read_wrdata, tone, window_mean

F_TONE = 10e3          # the corner to trim to
V_DC = 0.1             # differential DC step, V: well inside G1's linear range
# The tone is small because the filter's G rises with signal level: a 0.1 V tone read r 0.4 to
# 1.45% above the small-signal (.ac) ratio at the trimmed codes, 10 mV at most 0.18%. Below that
# the fit would carry more of the tester's noise. The DC steps stay large: there G1 and G3 see
# the same level.
V_TONE = 0.01          # differential tone amplitude, V
T_DC = 250e-6          # each DC segment: > 10 time constants of a 10 kHz Q=0.707 pole pair
DC_WINDOW = 50e-6      # averaged at the end of each DC segment
TONE_SETTLE = 300e-6   # tone start-up transient dies (envelope exp(-t*2*pi*7.07 kHz))
TONE_PERIODS = 5
T_END = 2 * T_DC + TONE_SETTLE + TONE_PERIODS / F_TONE
THRESHOLD = 1 / math.sqrt(2)   # -3 dB


def ratio(t, v):
    """r = A(10 kHz)/A(DC) and its parts, from the differential output record (t, v)."""
    hi = window_mean(t, v, T_DC - DC_WINDOW, T_DC)
    lo = window_mean(t, v, 2 * T_DC - DC_WINDOW, 2 * T_DC)
    a_dc = (hi - lo) / (2 * V_DC)
    amp, phase = tone(t, v, F_TONE, 2 * T_DC + TONE_SETTLE, TONE_PERIODS)
    a_tone = amp / V_TONE
    if a_dc <= 0:
        raise RecordError(f"DC gain {a_dc:.4g}: the filter output does not follow the input's sign")
    return {"r": a_tone / a_dc, "a_dc": a_dc, "a_tone": a_tone, "offset": (hi + lo) / 2,
            "phase": phase}


def measure_record(path):
    """r(N) from an ngspice wrdata record of (time, v(outp) - v(outn))."""
    t, (v,) = read_wrdata(path, 1, t_end=T_END)
    return ratio(t, v)
