# bridge_afe datasheet

Chopper-stabilised front end for 350-ohm resistive bridges, with a gain of 24.5 from the
bridge, a second-order Butterworth Gm-C anti-alias low-pass whose 10 kHz corner is trimmed once
in production, and the control logic afe_ctrl that holds the trim word. SKY130 (sky130A), 1.8 V
devices, hard macro; afe_ctrl on the sky130hd standard cells.

The input chopper carries the bridge signal to 200 kHz, above the amplifier's flicker noise and
offset; the output chopper brings it back, and the filter removes the chopped offset (the
ripple) and anti-aliases for the ADC that follows. There is no offset trim.

## Ports

| port | direction | what |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V; the bridge is excited from the same supply (ratiometric) |
| inp, inn | in | bridge outputs, common mode vdd/2, full scale +-10 mV differential |
| outp, outn | out | filtered output, common mode vdd/2, +-245 mV differential full scale, 10 pF each |
| clk, clkb | in | complementary 200 kHz chopping clock, CMOS levels, duty 50 +- 0.3% (the residual offset holds only within this limit) |
| chop_en | in | 1 chops; 0 holds both choppers in phase A (the unchopped amplifier, for test) |
| iref | in | 1 uA PTAT current sourced into the pin |
| trim4..trim0 | in | corner code N, 0 to 31 (trim4 the MSB), from afe_ctrl |

afe_ctrl: clk (the chopping clock; outputs change on its rising edge), rst_n (asynchronous,
active low: N = 16, chop_en = 1), cfg_load (asynchronous load strobe through a two-flop
synchroniser), cfg_trim[4:0] and cfg_chop (the word), trim[4:0] and chop_en (to the macro).
Loading rule: cfg_load high, with the word stable, for at least three clk periods, and at least
three periods low between loads; the word is taken two to three periods after cfg_load rises.

## Operating conditions

| | min | typ | max |
|---|---|---|---|
| supply vdd (V) | 1.62 | 1.8 | 1.98 |
| temperature (C) | -40 | 27 | 105 |
| bridge arms (ohm) | | 350 | |
| clock (kHz), duty (%) | | 200, 50 | duty 50.3 |
| reference current iref (uA) | | 1 (PTAT) | |
| load on each output (pF) | | 10 | |

Sign-off corners: tt (1.8 V, 27 C), ss_hot and ff_hot (105 C), ss_cold and ff_cold (-40 C);
slow corners at 1.62 V with resistors and capacitors high, fast at 1.98 V with them low.

## Results

All figures: the CI run of commit 852aac9 (`bash .ci/run` with CI=true on a clean clone,
2026-12-25, SIGNOFF PASS on all five configurations), worst over the five corners. "layout"
means the chain ran on the extracted chop_in, ota_fc, rfb and lpf with bias_dac and chop_out as
schematics; "schematic" that the bench breaks the filter's loops on the schematics of gm_cell
and tune_amp; "model" the real-number model against the chain at the same corner; "logic" and
"flow" afe_ctrl's own benches.

| figure | limit | result | source |
|---|---|---|---|
| gain from the bridge (V/V) | 24.5 +- 3% | 24.503 to 24.572 | layout |
| input noise at 1 kHz, chopped estimate (nV/rtHz) | <= 30 (stretch 22 at tt) | 25.07 worst (ss_hot), 20.80 at tt | layout |
| the chain's input noise, amplifier and filter (nV/rtHz) | <= 30 | 26.28 worst (ss_hot) | layout |
| filter noise referred to the bridge (nV/rtHz) | <= 10 | 7.90 worst (ss_hot), 7.06 at tt | layout |
| residual input offset, mean +- 3 sigma of 12 samples (uV) | +-50 | -19.09 to 24.02 | layout |
| chopping ripple, mean + 3 sigma of 8 samples (mV pp) | <= 5 | 0.612 worst (ff_hot) | layout |
| OTA phase margin, differential / common mode, loaded by chop_out and lpf (deg) | >= 60 | 65.9 worst (ff_hot) / 63.5 worst (ff_cold) | layout |
| supply current at tt, bridge excluded, code 31 (uA) | <= 800 | 526.4 | layout |
| step settling to 5% (us) | <= 200 | 37.8 to 52.2 (tt 43.7) | layout |
| cutoff after the trim at 27 C, over -40 and 105 C (%) | <= 10 | 1.86 worst (ff), 1.77 at ss, 0.87 at tt | layout |
| trim measurements | <= 6 | 5 | layout |
| filter loops' phase margin (deg) | >= 60 | 62.6 worst (ff_hot) | schematic |
| Vref level loop phase margin (deg) | >= 60 | 76.5 worst (ss_hot) | schematic |
| common-mode error after power-up, then code 31 loaded (mV) | <= 50 | 1.91 worst | layout |
| model against transistors on DC gain (%) | <= 1.5 | 0.0004 to 0.0274 (ss_cold) | model |
| THD, 2.5 kHz, 16 mV pp at the input (dBc) | <= -50 (stretch) | -55.37 worst (ss_cold), -64.65 at tt | model |
| THD of the same tone on transistors (dBc; a design-review run, not a row) | | -55.57 worst (ss_cold), -58.56 ss_hot, -59.65 ff_cold, -61.31 ff_hot, -63.91 tt | layout |
| afe_ctrl bench failures, reset unknowns | 0, 0 | 0, 0 (three seeds, 4000 loads each) | logic |
| afe_ctrl flow: violations, setup / hold slack (ns) | 0, >= 0 | 0, 2497.5 / 0.16 | flow |
| afe_ctrl in the chain: word at the pins after a load, step / power-up | 15 / 63 | 15 / 63 at every corner | layout |
| afe_ctrl in the chain: cfg_load to the trim pin (clk periods), after the rising clk (ns) | 2 to 3, <= 50 | 2.19, 2.5 to 2.7 | layout |

Output offset of the whole chain, referred to the bridge (a design-review run, not a row; the
residual offset above is the chopped amplifier's alone, read at the filter's input). The filter
after the output chopper is not chopped, and its own offset sets this figure (98 to 100% of the
variance). benches/out_offset.sp, code 16, bridge balanced, 12 mismatch samples (the offset
row's draws), `signoff sim` on the circuit of 8ae647c:

| corner | mean (uV) | sigma (uV) | mean +- 3 sigma (uV) |
|---|---|---|---|
| tt | -25.3 | 31.2 | -119.0 to +68.3 |
| ss_hot (105 C) | -32.5 | 39.9 | -152.0 to +87.1 |
| ss_cold (-40 C) | -22.0 | 27.9 | -105.8 to +61.8 |

The same part drifts by -10.4 uV on average from -40 to 105 C (sigma 17.2 uV), -43.7 uV at
most (-0.30 uV/K). A system calibration takes out the static part; the drift stays.

The drawn filter's loops are shown by a step into each loop on its extraction at ff_hot and
ss_cold (benches/lpf_loops.sp, `signoff sim` on 809313b): overshoot 4.54% and 4.01% for the
filter itself (4.32% for an ideal Q of 0.707), and within one point of the schematic's in each
common-mode, tuning and level loop (doc/design_review.rst, The drawn filter).

## Trim procedure

At 27 C, in production, with the filter and bias DAC driven differentially at their input:
for each trial code N, apply +0.1 V and -0.1 V DC (250 us each) and a 10 mV, 10 kHz tone (small, because the filter's G rises with level); take
A(DC) from the difference of the two settled levels (the filter's own offset drops out) and
A(10 kHz) from a fit over five whole periods; r(N) = A(10 kHz)/A(DC). Bits are set MSB first,
each kept while r < 1/sqrt(2) (five measurements); a sixth measures the other neighbour and
keeps the code nearer -3 dB. A record that is missing, truncated or garbled, or a code at a
rail, fails the trim. The code is then loaded through afe_ctrl (cfg_trim, cfg_load). trim/run.py
runs the procedure on the transistor netlist; trim/measure.py and trim/search.py are the
measurement and the search, with known-answer tests in tests/.

Code to corner at tt, 27 C (the drawn lpf with bias_dac; the -3 dB point of each code's .ac
magnitude in the model bench's run at tt in the CI run of 852aac9; the table is
doc/plots/code_table_tt.md, generated with the plot). The drawn filter's corner is 7.7 to 8.1% below
the schematic's at every code (10.68 against 11.58 kHz at N = 16, CI run of 261f93a), so the
trim picks a higher code (14 at tt against 11):

![code to corner](plots/code_corner_tt.png)

## Area

| block | area (um^2) | source |
|---|---|---|
| chop_in | 7,161 | drawn, CELL.area_um2 in the CI run of 852aac9 |
| ota_fc | 61,436 | drawn, same run |
| rfb | 9,022 | drawn, same run |
| lpf (five gm_cells, tune_amp, the C1/C2 array) | 1,249,181 (2,175 x 574 um) | drawn, same run |
| afe_ctrl | 4,900 (70 x 70 um die) | the stock OpenROAD flow's floorplan |
| bias_dac, chop_out | not drawn | |

The drawn blocks take 1,326,800 um^2. The top level, which places and wires them, is not drawn
yet, so the macro's size is not known.

![lpf](plots/layout_lpf.png)

## Plots

Drawn by doc/plots/plot_datasheet.py (`make datasheet-plots`) from the records that the step,
noise and model benches left at tt in the CI run of 852aac9.

![step at tt](plots/step_tt.png)

![filter at N = 0, 16, 31](plots/lpf_tt.png)

![input noise at tt](plots/noise_tt.png)

The noise plot is the unchopped amplifier's input-referred PSD from ngspice's .noise; chopping
moves the bridge signal to 200 kHz, so the chopped estimate (the red line) is the square-wave
demodulation of that PSD at the odd harmonics of 200 kHz. ngspice has no periodic noise
analysis: the chopped figure is an estimate and says so.
