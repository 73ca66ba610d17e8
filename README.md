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

The figures below are read from the run of `bash .ci/run` with CI=true on a clean clone of
commit 852aac9 (2026-12-25, 11:49 to 12:37, with an empty HOME, the clone beside the project so
that signoff's lock check ran). It ended SIGNOFF PASS on all five configurations: bridge_afe
(lock, 28 of 28 rows, the three planted faults caught), lpf (lock, DRC, LVS, extraction and the
cutoff row on the drawn filter), and chop_in, ota_fc and rfb (lock, DRC, LVS, extraction, their
row; rfb's run caught the layout fault); 150 tests passed. It was over CI's time budget
(below). signoff/pending holds the design-review finding R2, CI's time, and the three parts not
drawn yet (chop_out, bias_dac and the macro's top level). Offset and ripple are signoff's
statistic over the samples (mean +- 3 sigma, mean + 3 sigma). "layout" means the chain ran on
the extracted chop_in, ota_fc, rfb and lpf, with parallel fingers merged (layout/extract.tcl),
and bias_dac and chop_out as schematics; stb loads the OTA with rfb, chop_out in phase A and
lpf as in the chain; stb_lpf and pm_level break the filter's loops on the schematics of gm_cell
and tune_amp ("schematic"); the model's rows run the real-number model against the chain at the
same corner.

| row | limit | worst | where | range over corners | source | status |
|---|---|---|---|---|---|---|
| gain from the bridge (V/V) | 23.765 to 25.235 | 24.572 | tt | 24.503 (ss_cold) to 24.572 | layout | met |
| input noise at 1 kHz, chopped estimate (nV/rtHz) | <= 30 | 25.07 | ss_hot | 17.22 to 25.07 | layout | met (tt 20.80, stretch 22 met) |
| own: the chain's input noise, amplifier and filter (nV/rtHz) | <= 30 | 26.28 | ss_hot | 18.31 to 26.28 | layout | met |
| own: filter noise referred to the bridge (nV/rtHz) | <= 10 | 7.90 | ss_hot | 7.06 (tt) | layout | met |
| residual input offset, mean +- 3 sigma of 12 samples (uV) | +-50 | 24.02 | ss_hot | -19.09 to 24.02 | layout | met |
| chopping ripple, mean + 3 sigma of 8 samples (mV pp) | <= 5 | 0.612 | ff_hot | 0.349 to 0.612 | layout | met |
| OTA differential loop phase margin (deg) | >= 60 | 65.9 | ff_hot | 65.9 to 78.6 | layout | met |
| OTA common-mode loop phase margin (deg) | >= 60 | 63.5 | ff_cold | 63.5 to 72.8 | layout | met |
| supply current at tt, bridge excluded, code 31 (uA) | <= 800 | 526.4 | tt | | layout | met |
| step settles within 5% of 24.5 x step, every corner (us) | <= 200 | 52.2 | ss_cold | 37.8 to 52.2 | layout | met (tt 43.7) |
| filter loops' worst phase margin (deg) | >= 60 | 62.6 | ff_hot | 62.6 to 69.3 | schematic | met |
| own: tune_amp's Vref level loop phase margin (deg) | >= 60 | 76.5 | ss_hot | 76.5 to 79.5 | schematic | met |
| common-mode error after power-up from zero, then code 31 loaded (mV) | <= 50 | 1.91 | ff_hot | 1.07 to 1.91 | layout | met |
| own: tuning-loop error after power-up, code 31 (mV) | <= 10 | 1.29 | ss_cold | 0.29 to 1.29 | layout | met |
| own: OTA DC gain loaded by rfb (dB) | >= 86 | 89.5 | ss_hot | 89.5 to 103.3 | layout | met |
| cutoff error after the trim (%), trim measurements | <= 10, <= 6 | 1.86, 5 | ff_hot; every corner | 0.87 to 1.86 | layout | met |
| model against the chain on DC gain (%) | <= 1.5 | 0.0274 | ss_cold | 0.0004 to 0.0274 | model | met |
| THD, 2.5 kHz, 16 mV pp, on the model (dBc) | <= -50 (stretch) | -55.37 | ss_cold | -64.65 (tt) to -55.37 (on transistors -63.91 to -55.57, doc/design_review.rst) | model | met |
| afe_ctrl bench failures; unknown outputs after reset | 0; 0 | 0; 0 | | three seeds, 4000 loads each, around the model | logic | met |
| afe_ctrl flow: violations; setup / hold slack, 5% derate (ns) | 0; >= 0 | 0; 2497.5 / 0.16 | slow / fast Liberty | | flow | met |
| own: afe_ctrl in the chain, word at the pins after a load (step; power-up) | 15; 63 | 15; 63 | every corner | 15; 63 | layout | met |
| own: cfg_load to the trim pin (clk periods); trim pin after the rising clk (ns) | 2 to 3; <= 50 | 2.19; 2.7 | ss_hot, ss_cold | 2.19; 2.5 to 2.7 | layout | met |

Beside these, the blocks' own configurations in the same CI run: chop_in noise 17.23 to 25.07
nV/rtHz, ota_fc pm_dm 84.3 to 92.9 deg (stb with rfb, chop_out and lpf as schematics), rfb gain
24.740 to 24.818, lpf cutoff 0.87 to 1.86% (five trim measurements at every corner), each
SIGNOFF PASS with DRC 0 and LVS matched; rfb's run caught the layout fault.

## The drawn blocks

chop_in, ota_fc, rfb and lpf are drawn by one Magic script each (layout/CELL.tcl) on the kit's
device generators, and every chain row above runs on their extracted netlists (capacitance
only); bias_dac and chop_out are schematics. Each has a configuration of its own with one locked
row on that block, DRC in KLayout's deck and Magic's full rules, and LVS with Netgen.

| block | matching | area (um^2, CELL.area_um2 in the CI run of 852aac9) | own row | figure (the same run) |
|---|---|---|---|---|
| chop_in | four transmission gates wired as mirror images about the centre line, phase logic beside them | 7,161 | noise.vn_nv <= 30 nV/rtHz | 17.23 to 25.07 |
| ota_fc | input pair six instances a side, ABABAB over BABABA with dummies; CMFB pair interleaved; unit sinks and resistors as arrays | 61,436 | stb.pm_dm_deg >= 60 | 84.3 to 92.9 (65.9 to 78.6 with rfb and lpf drawn too, in the chain's configuration) |
| rfb | 66 units and two dummies in one row, p and n interleaved, Rin's units spread through Rf's, Cf beside the Rf end | 9,022 | dc_gain.gain 23.765 to 25.235 | 24.740 to 24.818 |
| lpf | G1 and G3 unit by unit interleaved (their pair wells crosswise); G4, the master and G2 in one orientation, master in the middle; C1 and C2 one array of the 1.25 pF unit on a common centroid with dummies; CM Miller caps beside their cells | 1,249,181 (2,175 x 574 um) | trim.fc_err_pct <= 10% | 0.87 to 1.86 |

The planted layout fault (tests/faults/rfb_vg_in_track.patch: one side's virtual ground and input
on one track, which shorts Rin) fails rfb's LVS, which passes without it. The plots are drawn from the GDS by
doc/plots/plot_layout.py (`make layout-plots`):

![chop_in](doc/plots/layout_chop_in.png) ![rfb](doc/plots/layout_rfb.png)

![ota_fc](doc/plots/layout_ota_fc.png)

lpf, left to right: the C1/C2 array, G1 with G3, G4, the master, G2, tune_amp:

![lpf](doc/plots/layout_lpf.png)

The step response at tt (doc/plots/step_tt.png, drawn by doc/plots/plot_datasheet.py from the
step record of the CI run of 852aac9; the datasheet's other plots come from the same script):

![step at tt](doc/plots/step_tt.png)

## CI time

The CI run of 852aac9 took 47.9 minutes (11:49 to 12:37) on the 8-core machine and 16,509 s
summed, over the budget of 30 minutes and 10,000 s; the budget is open on signoff/pending
(doc/failures.md). bridge_afe's `signoff run` took 2,282 s with its rows and 259 s with its
planted faults, then the four block configurations. The table sums each simulation run's time
from its deck (or its command) to its last file, over its corners and samples, as
doc/ci_time.py reads them from that run's folders (one ngspice thread a run, up to eight at
once, so a run's time includes any wait for a free core):

| configuration: bench | runs | seconds |
|---|---|---|
| bridge_afe: offset | 60 | 4,475 |
| bridge_afe: ripple | 40 | 3,636 |
| bridge_afe: model | 5 | 2,554 |
| bridge_afe: step | 5 | 2,198 |
| bridge_afe: powerup | 5 | 1,320 |
| bridge_afe: trim | 5 | 451 |
| lpf: trim | 5 | 442 |
| bridge_afe: faults/bias_dac_ota_units | 5 | 420 |
| bridge_afe: noise | 5 | 269 |
| chop_in: noise | 5 | 182 |
| bridge_afe: flow | 1 | 116 |
| bridge_afe: logic | 1 | 105 |
| bridge_afe: stb | 5 | 78 |
| bridge_afe: faults/logic_one_flop_sync | 1 | 78 |
| ota_fc: stb | 5 | 62 |
| bridge_afe: stb_lpf | 5 | 32 |
| rfb: dc_gain | 5 | 32 |
| bridge_afe: faults/tune_amp_no_cc | 5 | 32 |
| bridge_afe: ota_ol | 5 | 20 |
| bridge_afe: lpf_noise | 2 | 6 |
| all | 175 | 16,509 |

stb now simulates chop_out and lpf behind the OTA (78 and 62 s against 8 and 6). Every other
bench ran the decks of the CI run of a355b93 (13,380 s, 36.0 minutes) with ota_fc's new Rz, and
took 0.9 to 1.8 times as long here (offset 4,475 against 3,968 s, model 2,554 against 1,683,
lpf's trim 442 against 251); this was not traced. The run of 9af746c, the last inside the
budget, took 8,339 s and 23.5 minutes. The same decks and circuits, with the figures given
above, then ran three times on one other machine of the same kind (2026-12-25): 9,395 s and
28.3 minutes (0c81cb2, 12:53 to 13:21), 8,493 s and 26.5 minutes (ae32a44, 13:24 to 13:50) and
15,712 s and 44.8 minutes (c759f6c, 14:04 to 14:49; offset 3,457 s, ripple 4,218, model 2,828).
The sum thus moves by up to 1.9 times from run to run on one machine, not traced, and the
budget stays open: two runs under it do not keep it.

Earlier runs of the same command: 5,965 s and 16.0 minutes (cfa4336, the filter a schematic), 6,984 s and 19.5 minutes (6f4a315, the same circuits and
benches but for the read-back node), 6,535 s and 17.6 minutes (f7b0db9, before afe_ctrl ran in
the step and power-up benches, whose runs then grew from 671 to 895 s and from 598 to 654 s: 15
us more of step run for the load, and d_cosim's events), 13,494 s summed and 38.5 minutes (261f93a), 10,261 s and
28.2 minutes (2685ddd, the same circuits as 261f93a, so the sum moves by about a quarter from
one run to the next), about 21,700 s (522b1f5). The merged extraction halved the chain's
transients, KLU took 10 to 45% off the offset and ripple runs, and the chain-gain fault's five
step runs became five noise runs; f7b0db9 writes the schematic blocks' equal units as one
instance each (m = mult), which took a fifth off a chain run alone (doc/design.md, Simulation
cost).

## The two commands

- `make sim` runs the main job: the whole chain at typical (tt, 1.8 V, 27 C) amplifies a bridge
  step, and prints its gain, settling time and the bridge's step. It builds the venv, the
  layouts, their extraction, the wire-load copies and afe_ctrl for d_cosim first: on a fresh clone with an empty HOME
  it printed gain 24.578 and settle_us 40.456 in 4.4 minutes (2026-12-24, commit 75dc166), and
  on 00c0835, with afe_ctrl through d_cosim, the same and ctrl_word 15, in 7.0 minutes with a CI
  run going on beside it. On 6620696, with the filter drawn, it printed gain 24.578, settle_us
  43.704 and ctrl_word 15 in 3.2 minutes (fresh clone, empty HOME).
- `make test` passes the tests: it sets up a Python venv (numpy, scipy, pytest), runs the
  known-answer tests with pytest, draws the four drawn blocks (`make layout`, Magic scripts into
  build/gds) and extracts them with parallel fingers merged (`make extracted`), compiles afe_ctrl
  for the chain benches' d_cosim (`make cosim`), then runs `signoff run` on each configuration in signoff/. This is what CI
  (`.ci/run`) runs; CI then prints signoff/pending.

Both set up what they need themselves. The machine needs ngspice, Magic (with the kit's
sky130A set-up under $PDK_ROOT), Icarus Verilog (CI installs it if missing), OpenROAD with its
flow scripts at $FLOW_HOME, Yosys, and `signoff`. Longer runs for the design review are make
targets (`overload`, `lpf_h0`, `lpf_noise`, `lpf_loops`, `clockstop`, `crossings`, `blocks`, `multisine`,
`longnoise`), recorded in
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
| trim4..trim0 | in | corner code N, 0 to 31 (trim4 the MSB); from afe_ctrl's trim[4:0] |

The control logic afe_ctrl (rtl/afe_ctrl.sv, sky130hd standard cells) holds the trim word and
chop_en:

| port | direction | what |
|---|---|---|
| clk | in | the 200 kHz chopping clock; outputs change only on its rising edge, so the bias DAC never moves in mid-period |
| rst_n | in | asynchronous reset, active low: trim = 16, chop_en = 1 |
| cfg_load | in | asynchronous load strobe, through a two-flop synchroniser. **Loading rule: cfg_load high, and the word stable, for at least three clk periods; at least three periods low between loads.** The word is taken two to three periods after cfg_load rises; keep it stable a flop's hold time past cfg_load's fall |
| cfg_trim[4:0], cfg_chop | in | the new word, taken on a load |
| trim[4:0], chop_en | out | to trim4..trim0 and chop_en of the analog macro |

## Layout of the project

| folder | what |
|---|---|
| cells/ | one subcircuit a file: blocks chop_in, ota_fc, rfb, chop_out, lpf (over gm_cell and tune_amp), bias_dac, and the top level bridge_afe; cells/wires/ holds the estimated wire loads of the drawn blocks and of gm_cell and tune_amp, for their schematics run as schematics |
| layout/ | one Magic script a drawn block (chop_in, ota_fc, rfb, lpf) on the kit's device generators, and extract.tcl, which extracts a drawn block with parallel fingers merged for the chain's benches |
| benches/ | ngspice decks of the sign-off benches and of the design-review runs; fixtures shared by them; ctrl_word.inc and afe_ctrl_cosim.sv run afe_ctrl inside the step and power-up decks through d_cosim and Icarus (`make cosim` compiles it) |
| rtl/ | afe_ctrl.sv, the control logic |
| tb/ | afe_ctrl's self-checking bench around the real-number model and its reset test in Icarus, and run_logic.py (the logic bench) |
| model/ | bridge_afe.sv, the real-number model; extract.py and run.py, the model bench that takes its parameters from block runs at the corner |
| flow/ | afe_ctrl through the kit's stock OpenROAD flow on sky130hd (run.sh, the flow bench) |
| trim/ | the production trim: measure.py (r(N) = A(10 kHz)/A(DC) from one transient), search.py (binary search, at most six measurements), run.py (the trim bench) |
| afe/ | measurement code shared by the trim and the benches' post scripts |
| tests/ | pytest known-answer tests; tests/cases/ holds the inputs they write |
| signoff/ | the configurations (bridge_afe, and one a drawn block), the copies of the locked limits (chop_out's and the macro's have no configuration yet), and pending |
| tests/faults/ | planted faults, each a patch that signoff applies to a copy |
| doc/ | design_review.rst (the findings and the runs that answer them), design.md (notes on each block), failures.md, plots/ with their scripts |
