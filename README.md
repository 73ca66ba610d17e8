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

From `bash .ci/run` (its `signoff run signoff/bridge_afe.toml`) on a clean clone of commit
1d020e2, run on 2026-12-23 (build/signoff/bridge_afe/spec/table.md of that run), which ended
SIGNOFF OPEN: every item that failed is on signoff/pending. Every figure is
**schematic**: no block is drawn yet and the real-number model is not built. Worst is over the
five corners (tt; ss at 1.62 V, 105 and -40 C; ff at 1.98 V, 105 and -40 C), and over the
mismatch samples where a row has them.

| row | limit | worst | where | range over corners | source | status |
|---|---|---|---|---|---|---|
| gain from the bridge (V/V) | 23.765 to 25.235 | 24.438 | ss_cold | 24.438 to 24.533 | schematic | met |
| input noise at 1 kHz, chopped estimate (nV/rtHz) | <= 30 | 25.07 | ss_hot | 17.23 to 25.07 | schematic | met |
| residual input offset, mean +- 3 sigma of 12 samples (uV) | +-50 | 27.5 | ss_cold | -27.1 to 27.5 | schematic | met |
| cutoff error after the 27 C trim, at 27, -40, 105 C (%) | <= 10 | 6.72 | ss | 5.08 to 6.72 | schematic | met |
| trim measurements | <= 6 | 5 | all | 5 | schematic | met |
| chopping ripple, mean + 3 sigma of 8 samples (mV pp) | <= 5 | 3.27 | ss_cold | | schematic | met |
| OTA differential loop phase margin (deg) | >= 60 | 75.3 | ff_cold | 75.3 to 84.2 | schematic | met |
| OTA common-mode loop phase margin (deg) | >= 60 | 71.2 | ff_cold | 71.2 to 76.5 | schematic | met |
| supply current at tt, bridge excluded (uA) | <= 800 | 455.6 | tt | | schematic | met |
| step settles within 5% of 24.5 x step, tt (us) | <= 200 | 42.4 | tt | | schematic | met |
| step settles within 5%, every corner (us) | <= 200 | 57.4 | ss_hot | 30.7 to 57.4 | schematic | met |
| filter loops' worst phase margin (deg) | >= 60 | 61.2 | ss_hot | 61.2 to 65.8 | schematic | met |
| common-mode error after power-up from zero (mV) | <= 50 | 2.01 | ff_hot | 1.25 to 2.01 | schematic | met |
| stretch: input noise at tt (nV/rtHz) | <= 22 | 20.81 | tt | | schematic | met |
| model against transistors on gain (%) | <= 1.5 | | | | model | not built (pending) |
| THD on the model, stretch (dBc) | <= -50 | | | | model | not built |
| control logic bench, reset test, flow (violations, slack) | 0, 0, 0, >= 0 | | | | | not built (pending) |
| own: OTA DC gain loaded by rfb (dB) | >= 86 | 89.5 | ss_hot | 89.5 to 103.3 | schematic | met |
| own: filter noise referred to the bridge at 1 kHz (nV/rtHz) | <= 10 | 23.5 | ss_hot | 17.8 (tt) to 23.5 | schematic | missed (pending) |
| own: tuning-loop error after power-up from zero (mV) | <= 10 | 1.70 | ss_cold | 0.52 to 1.70 | schematic | met |

An earlier run (commit 8f717c3) ended SIGNOFF FAIL: the tuning-loop row then compared vtune with
a solved operating point, which did not converge at ss_cold and ff_cold, and a pending row (thd)
had nothing failing under it; both are mended (doc/failures.md). The step response at tt
(doc/plots/step_tt.png, drawn by doc/plots/plot_step.py from the record of `signoff sim
signoff/bridge_afe.toml step --corner tt` on commit 1d020e2):

![step at tt](doc/plots/step_tt.png)

Beside the amplifier's noise, the filter's own noise referred to the bridge (design review R8,
`make lpf_noise`): 17.8 nV/rtHz at tt and 23.5 at ss_hot, so the chain's input noise at 1 kHz
is about 27 nV/rtHz at tt (root-sum-square with the amplifier's 20.8); the filter's budget is
10 and stays open on signoff/pending.

Times, measured on this 8-core machine with nothing else running. One chain transient at tt
(`signoff sim signoff/bridge_afe.toml step --corner tt`, 270 us simulated) took 101 s. The same
deck run by ngspice alone with `rusage` took 84 s: about 4 s for the operating point, then
12,721 time points, 71% of the time in device evaluation (matrix load). Three runs of the
earlier 310 us deck with KLU took 101 to 121 s, so the time of a run moves by about 20% here.
The whole of `bash .ci/run` above took 16 min 22 s (982 s), of which `signoff run` took 963 s,
for 7,222 s of CPU time, so the aims of 2 minutes and 30 minutes are met. The chain transients
use KLU, and the step run starts its step 60 us after the operating point instead of 100 us;
neither moved a figure by more than 0.03% (doc/failures.md). This run gives no time per bench;
in the earlier runs the clocked chain's mismatch transients (60 offset and 40 ripple runs) took
most of the CPU time. On a 2-core machine the same CPU time comes to about an hour; that was not
run.

## The two commands

- `make sim` runs the main job: the whole chain at typical (tt, 1.8 V, 27 C) amplifies a bridge
  step, and prints its gain, settling time and the bridge's step.
- `make test` passes the tests: it sets up a Python venv (numpy, scipy, pytest), runs the
  known-answer tests with pytest, draws the three drawn blocks (`make layout`, Magic scripts into
  build/gds), then runs `signoff run` on each configuration in signoff/. This is what CI
  (`.ci/run`) runs; CI then prints signoff/pending.

Both set up what they need themselves. The machine needs ngspice, Magic (with the kit's
sky130A set-up under $PDK_ROOT) and `signoff`. Longer runs for the design review are make
targets (`overload`, `lpf_h0`, `lpf_noise`, `clockstop`, `crossings`, `blocks`), recorded in
doc/design_review.rst.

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
| trim4..trim0 | in | corner code N, 0 to 31 (trim4 the MSB); the control logic afe_ctrl, not built yet, will hold it. The planned loading rule: cfg_load high and the word stable for at least three clk periods, and at least three periods low between loads |

## Layout of the project

| folder | what |
|---|---|
| cells/ | one subcircuit a file: leaves chop_in, ota_fc, rfb, chop_out, gm_cell, tune_amp, bias_dac; parents lpf and bridge_afe; cells/wires/ holds the estimated wire loads of the drawn blocks, for their schematics run in other blocks' configurations |
| layout/ | one Magic script a drawn block (chop_in, ota_fc, rfb) on the kit's device generators |
| benches/ | ngspice decks of the sign-off benches and of the design-review runs; fixtures shared by them |
| trim/ | the production trim: measure.py (r(N) = A(10 kHz)/A(DC) from one transient), search.py (binary search, at most six measurements), run.py (the trim bench) |
| afe/ | measurement code shared by the trim and the benches' post scripts |
| tests/ | pytest known-answer tests; tests/cases/ holds the inputs they write |
| signoff/ | the configurations (bridge_afe, and one a drawn block), the copies of the locked limits, and pending |
| tests/faults/ | planted faults, each a patch that signoff applies to a copy |
| doc/ | design_review.rst (the findings and the runs that answer them), design.md (notes on each block), failures.md, plots/ with their scripts |
