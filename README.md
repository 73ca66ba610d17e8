# bridge_afe

bridge_afe is a SKY130 analog hard macro that reads a 350-ohm metal-foil strain or pressure
bridge for industrial transmitter chips. A transmission-gate chopper carries the bridge signal
to 200 kHz, a fully differential two-stage folded-cascode OTA in a res_high_po feedback loop
amplifies it by 24.5, a second chopper brings it back to baseband, and a second-order
Butterworth Gm-C low-pass removes the chopped offset and anti-aliases for the ADC that follows.
A 5-bit bias DAC sets the filter's corner through a master-slave tuning loop, and a Python
procedure trims its code once in production so that the corner sits at 10 kHz. There is no
offset trim: chopping keeps the residual input offset under 50 uV.

```
 vdd ─┬─────────┐          clk, clkb 200 kHz, chop_en                 trim[4:0]   iref 1 uA PTAT
     350       350                  │                                     │            │
  inp ─┤ bridge ├─ inn     ┌────────┴───┐    ┌─────────────────────┐   ┌───┴────────────┴────┐
     350       350  ──────►│  chop_in   ├───►│ rfb: Rin ─┬─ Rf‖Cf  │   │ bias_dac            │
 vss ─┴─────────┘          │ 4 TG       │    │ ota_fc ◄──┘  ▲ CMFB │   │ I(N) = Iu(16+N)     │
                           └────────────┘    └────────┬────────────┘   │ tails, ibias_ota,   │
                                                      ▼                │ iv, vcm = vdd/2     │
  outp, outn ◄── lpf: G1 G2 G3 G4, C1 C2 ◄──── chop_out                └──────────┬──────────┘
  10 pF each      master gm_cell + tune_amp: vtune sets G = I(N)/Vref ◄───────────┘
```

## Results

RESULTS_TABLE

## The two commands

- `make sim` runs the main job: the whole chain at typical (tt, 1.8 V, 27 C) amplifies a bridge
  step, and prints its gain, settling time and the bridge's step.
- `make test` passes the tests: it sets up a Python venv (numpy, scipy, pytest), runs the
  known-answer tests with pytest, then `signoff run` on each configuration in signoff/. This is
  what CI (`.ci/run`) runs; CI then prints signoff/pending.

Both set up what they need themselves. The machine needs ngspice and `signoff`.

## Sign-off

`signoff` is a tool the project needs: it runs the project's benches at the five corners of
signoff/bridge_afe.limits.toml (an unchanged copy of the specification's locked limits) and holds
each figure to its row. Its last line is the verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is listed on signoff/pending, with its reason
and best figure; the part is not signed off while it says OPEN.

## Ports

| port | direction | what |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V; the bridge is excited from the same supply |
| inp, inn | in | bridge outputs, common mode vdd/2, full scale +-10 mV differential |
| outp, outn | out | filtered output, common mode vdd/2, +-245 mV differential full scale, 10 pF each |
| clk, clkb | in | complementary 200 kHz chopping clock, CMOS levels, **duty 50 +- 0.3%**: the residual offset is the OTA's offset times the demodulator's duty error, so the offset figure holds only within this limit (the offset bench runs at 50.3%) |
| chop_en | in | 1 chops; 0 holds both choppers in phase A (the unchopped amplifier, for test) |
| iref | in | 1 uA PTAT current sourced into the pin |
| trim4..trim0 | in | corner code N, 0 to 31 (trim4 the MSB); the control logic afe_ctrl, not built yet, will hold it |

## Layout of the project

| folder | what |
|---|---|
| cells/ | one subcircuit a file: leaves chop_in, ota_fc, rfb, chop_out, gm_cell, tune_amp, bias_dac; parents lpf and bridge_afe |
| benches/ | ngspice decks of the sign-off benches and of the design-review runs; fixtures shared by them |
| trim/ | the production trim: measure.py (r(N) = A(10 kHz)/A(DC) from one transient), search.py (binary search, at most six measurements), run.py (the trim bench) |
| afe/ | measurement code shared by the trim and the benches' post scripts |
| tests/ | pytest known-answer tests; tests/cases/ holds the inputs they write |
| signoff/ | the configuration, the copy of the locked limits, and pending |
| docs/ | review.md (the design review's findings and the runs that answer them), failures.md |
