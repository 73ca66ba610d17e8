# Design failures

Each failure met while building bridge_afe: what failed, its cause, its fix. Figures are from
plain ngspice block decks at the corner named, unless a `signoff sim` bench is named.

## ota_fc and rfb

| what failed | cause | fix |
|---|---|---|
| Stage-1 output at 0.35 V at ss_cold, NMOS cascode in triode | a regular-Vt PMOS second stage needs 1.27 V of Vsg at ss_cold | pfet_01v8_lvt second stage at L = 1, which centres the stage-1 output between the cascode limits |
| Common-mode loop phase margin 50-56 deg at ff_cold | too much CM loop gain and the mirror pole | Rz raised to 5-7 k (left-half-plane zero), smaller CMFB share |
| Differential loop gain back at 0 dB above crossover at ss_cold (second crossing) | too much Rz with Cf, which raises the feedback factor at high frequency | Rz 5.3 k, Cf 40 fF instead of 50-72 fF |
| Output common mode 40-90 mV off at the corners | mirror ratios set by fingers of different width; Vds differences in the references | ratios as counts of identical units; low-voltage cascodes on the references and the tail |
| Input noise 18.5 nV/rtHz at 200 kHz | flicker noise of the NMOS folding sinks | L = 4 units each over its own 15 k degeneration; tail raised to 120 uA (9.0 nV/rtHz) |
| Open-loop bench latched with both outputs at vdd | the unity-feedback test loop made the input common mode follow the outputs | feed back the differential output only; hold the input common mode at vcm, as the bridge does |
| Output common mode with mismatch: sigma 39 mV, worst +86 mV (8 seeds, tt) | about 0.9 uA of stage-1 current error over only 16 uS of CMFB transconductance; small 10 uA references mirrored 12 times | resistive CM sense (1 MOhm a side) into one undegenerated PMOS-lvt pair (75 uS a side), larger references (6 units at 60 uA): sigma 3.3 mV, worst 5.4 mV |
| BSIM4 "Pclm negative" on a w=7 nf=7 l=4 NMOS; w=8 nf=8 gave 9.4x the current of w=1 | the kit's model bins | separate w=4 l=4 unit instances |
| CM error -7.3 mV at ss_cold | the L = 1 CMFB pair's Vsg of 0.71 V pushed its tail into triode | CMFB pair L = 0.5, W = 120 (0.2 V left on the tail) |
| No operating point at ff_cold, outputs at a rail; the first cut stayed at zero current after a supply ramp | the PMOS cascode bias and the NMOS reference biased each other and could rest at zero current | an uncascoded 10 uA branch of its own for the cascode bias |
| Offset sigma 1.54 mV with 4 input instances a side (8 seeds) | the input pair is nearly all of the offset | 5 instances a side (1.39 mV over 8 seeds, 1.25 mV over 40) |

## chop_in, chop_out, bias_dac

| what failed | cause | fix |
|---|---|---|
| The two phases overlapped (both on at vdd/2) | the phase logic sensed one gate line of the other phase; NMOS and PMOS line edges cross at different times | sense both lines (NAND of both), thresholds skewed toward the off rail |
| chop_out phase asymmetry 1.7-2.2 ns at ss_cold and ff_hot | the delaying RC ramp was restored by only three inverters, so slow edges met gates of different thresholds | five inverters after the RC (< 0.05 ns) |
| Chopper bench timing 1-2 ns wrong | a 2 ns maximum step let ngspice step over internal edges | 0.1 ns maximum step and reltol 1e-4 in that bench |
| chop_out Ron 2.8 kOhm at ss_cold mid-rail with 4/8 um gates | both halves weak at 0.81 V | 8/12 um gates (1.27 kOhm) |
| chop_out delay 28 ns at tt (aim about 17 ns) | RC of l = 105 um plus the inverter's gate | l = 60 um |
| bias_dac I(16) 10% high, summing node at 0.72 V | a regular-Vt PMOS divide-by-10 mirror (|Vt| near 1 V) left its L = 2 output at another Vds | lvt PMOS at L = 8; a +4 to 6% scale error remains, absorbed by the trim |

## gm_cell, tune_amp, lpf

| what failed | cause | fix |
|---|---|---|
| A 1:16 PMOS mirror gave about 1:3 | narrow-width Vt shift between W = 0.5 and W = 8 devices | one unit width per device type, ratios by count |
| Tail ratio 15% high with one nf = 8 instance against an nf = 1 reference | the model bins by total W | separate unit instances |
| G/go 39 dB (need >= 50) | DIBL in the W = 30, L = 2 NMOS-lvt input device | self-cascoded input pair, L = 2 cascodes (54.6 dB; 59 dB after the second pass) |
| Node-1 and master CM loops oscillating (10 and 2 deg) | floating capacitors give the CM loops no capacitance | Miller MIMs from each sensing node's cm line to both outputs of its node |
| Tuning loop 49 deg at ss_cold N = 16 | second pole at vsp/vsn close to crossover | larger integrating capacitor, R_L halved |
| Vref = 0 | the iv port was never joined to R_v inside the cell | a res_high_po segment from vrn to iv |
| H(0) 0.973 (ss_cold, N = 0) to 0.9996: G moved 0.28-0.9 %/mV with the input common mode | the triode gate was referred to ground while its channel sits at the input CM less Vgs, so G1 (input at the OTA's CM) and G3 (input at the filter output's CM) differed by the CMFB errors | the triode gate now follows the pair's own source CM: poly divider to a PMOS-lvt follower, triode body at the source CM in a deep-n-well p-well (<= 0.06 %/mV) |
| fc ratio fc(0)/fc(16) compressed to 0.541 | a midpoint taken between two triode halves sags by vd^2/8Vov | a linear poly divider for the source CM |
| Cascodes at 0.15 V at ss_hot | body effect and a narrow bias diode that did not track | body at source, stacked 1/10 + 1/10 bias diode |
| CM loop margin 45-52 deg | a wide cascode's pole inside the loop | 16/2 cascode |
| Tuning loop 35 deg at ss_cold | the follower pole at the triode gate | follower 4/10, R_L 250 kOhm (78 deg) |
| stb_lpf printed a 408 deg margin | phase unwrap in the bench | margin folded into +-180 deg |
| fc(31) = 10.89 kHz at ss_hot, below the 11 kHz that the trim range needs (R1) | nominal corner at exactly 10 kHz at N = 16 | R_v shortened: G = 3.56 uS at N = 16 (worst fc(31) 11.68 kHz, worst fc(0) 8.15 kHz) |
| A Middlebrook probe at tune_amp's iv pin read the Vref level loop's gain under -60 dB at every frequency (scratch stb_lpf, tt and ff_hot) | the loop closes inside tune_amp, from vm to the level OTA; the iv pin only ties it to bias_dac's sink, a one-port, for which the double injection gives T = 0 | stb_lpf drives the level OTA's reference pin through a 0 V source and takes T = H/(1 - H), within 0.12 deg of a break at XA1's gate in a scratch copy |
| Vref level loop 17.3 deg at tt, 12.6 at ff_hot (N = 16) and 7.6 at ss_cold, N = 31 (stb_lpf) | crossover at 1.8 MHz (gm 7.1 uS over 0.5 pF) beside the pole at vrp, and XMT's gm (15 uS) put the right-half-plane zero only 2x above it | tail I(N)/2, pair L = 4, XMT 24 units, 4 pF: 69.1 deg at worst (stb_lpf, ss_hot, N = 31) |
| Open: H(0) 0.9958 at ss_hot N = 31 with bias_dac (budget 1 +- 0.3%) | PTAT I(N) 27% above the ideal sweep's value: cascodes at 0.28 V against 0.18 V Vdsat, the lower input device in triode | open; rebalance the cascode bias for the hot current density |
| Open: the filter's noise referred to the bridge is 71.8 nV/rtHz at tt and 96.6 at ss_hot at 1 kHz (lpf_noise), against a 10 nV/rtHz budget (R8) | one gm_cell at tt (I(N) = 640 nA, G = 3.56 uS): input noise 924 nV/rtHz at 1 kHz (xi 183), 411 at 10 kHz (xi 36); at 1 kHz 89% of it is flicker of the 16 NMOS tail units (2/4 um), each split tail's gm is about 13 G and puts its noise straight into the output | open; a scratch study: larger units with res_high_po degeneration on tails and loads (same G) gives xi 11 at 1 kHz; with G and C doubled the filter reaches 11.7 nV/rtHz (tt) and 15.5 (ss_hot) at +26 uA; not yet in the cell |
| Open: no DC solution of lpf with bias_dac at ss_cold N = 16 in a block deck; ngspice's fallback lands 147 mV off | not found yet (a second equilibrium of a CM loop is possible) | open; the power-up transient at that corner settles right |

## Benches and the chain

| what failed | cause | fix |
|---|---|---|
| The chain's step gain read 23.91 with a 20 ns maximum step and 24.77 with 100 ns (reltol 1e-3, an ideal stand-in bias) | not found; with the real bias_dac, 20 ns and 100 ns both give 24.774 at reltol 1e-3 and 24.789 at 1e-4 | benches keep gear integration and a 100 ns maximum step; the figure was compared at four settings (24.747 to 24.789) |
| Chain decks could not find bridge_afe under signoff | signoff supplies only the listed leaf cells | the fixtures .include the parents (cells/lpf.spice, cells/bridge_afe.spice) |
| offset bench measured nothing | ngspice's meas takes a vector, not an expression of two nodes | a `let` vector first, then meas |
| The project's row startup_tune failed at ss_cold and ff_cold in the first CI run (1,120 and 1,899 mV) | it compared vtune after the power-up with a solved operating point; at those corners the operating point did not converge and ngspice's 10 us transient fallback left vtune unsettled, while the power-up itself had settled (vtune 1.002 V at ss_cold, as in a 400 us block power-up) | the row reads the tuning loop's own error, \|v(vsp) - v(vsn)\| across tune_amp's R_L, which a loop resting at a rail drives to 40 mV or more: 1.70 mV at ss_cold (powerup, signoff sim) |
| The chain is slow: 453 s for the step bench at tt with another run beside it, 60 minutes for CI's signoff run on a loaded 8-core machine (aims 2 and 30 minutes) | device evaluation: in one 310 us step run at tt (ngspice rusage) 72% of the time is matrix load (594 BSIM4 devices, 314 res_high_po), at 4.7 Newton iterations a time point and a quarter of the points rejected at the chopper edges; a 20 us comparison had shown no gain from KLU because it was mostly the operating point; a 500 ns maximum step gained nothing (edges set the step), trtol = 14 cut 16% and trap 21% but both change the integration | `.options klu` in the four chain transients (step, offset, ripple, powerup): the step bench at tt from 138 to 101-121 s (`signoff sim`, idle machine), and 18-20% less CPU in the offset and ripple runs, with every figure at tt unchanged to 1e-4 (offset 3 sigma -23.658 against -23.658 uV, ripple 1.4200 against 1.4200 mV, idd 455.63 uA); the step's settling start cut from 100 to 60 us (gain within 0.001 and settle_us within 0.01 us at the five corners), so one step run takes 84 s in ngspice and 101 s under `signoff sim` |
| Device bypass (`.options bypass=1`) tried for speed: 35% less CPU, but the ripple at tt read 0.686 mV (3 sigma of 8) against 1.420 mV, and the offset -24.71 against -23.66 uV | bypass keeps a device's last currents while its voltages move less than the tolerances, which is the size of the ripple and offset residues themselves | not used: a setting that moves a figure by more than its own run-to-run spread is no saving |

## Drawn blocks (chop_in, ota_fc, rfb)

| what failed | cause | fix |
|---|---|---|
| rfb's DRC, capm.2b_a and capm.11 | Cf's top-plate via landing sat 0.9 um from the bottom plate and 0.94 um from the other Cf | landing 2.2 um left of the plate, the second Cf 2 um further right |
| chop_in's DRC, met1.6 (metal1 area) | the PMOS generator contacts every finger at both ends, and the unused top pads were left alone | the top row of gate pads strapped like the bottom row |
| ota_fc's DRC, met1.6 | per-finger gate contacts of the 0.35 um fingers left unjoined on one side | an m1 bar joins them on both sides |
| ota_fc's DRC, nwell.2a and diff/tap.10 | tap strips ran to the end of a longer neighbouring row, out of their n-well | tap strips stop 1 um inside the well |
| ota_fc's DRC, LU.2 and LU.3 (diffusion within 15 um of a tap) | one tap a channel left the far edge of 20 um PMOS fingers out of reach | taps at either edge of a channel where needed |
| ota_fc's DRC, poly.9 | Rz at the 1.2 um device pitch next to the stage-2 PMOS | 0.8 um more before Rz |
| ota_fc placed every device twice | the script saved ota_fc.mag in the project root and the next run loaded it back | the scripts write only the GDS; `make layout` deletes the old GDS before a run, so a script that stops early leaves none |
| pm_dm 63.3 deg at ff_cold with rfb drawn (76.1 on its schematic without wire loads) | vgp and vgn tracks side by side (8.9 fF between them) | n side wired upside down so the two virtual grounds run on opposite sides (66.1), joints on lanes over the heads (67.4), a shield on b between the other side's nodes and vg (68.6); the rest is the coupling of neighbouring p and n units at the generator's minimum spacing |
| pm_dm 69.0 deg at ff_cold with ota_fc drawn (75.2 schematic) | f1p and f1n tracks and spines side by side (33 fF), which counts twice for the differential loop | p and n halves at opposite ends of every track group (3 fF), pair rows next to the NMOS cascodes, li alone on the pair's stripes (f1p to tail 58 to 27 fF): 72.55 deg |
| stb printed pm_cm_deg = 424 to 432 on the extracted ota_fc | cph unwraps from the lowest frequency and gained a full turn: a margin read from it passes whatever it is | stb folds both margins into (-180, 180] |
| dc_gain read 25.167 at ss_cold after chop_out against 24.751 at the OTA outputs | the chain's operating point falls back to a transient one there; chop_out's small-signal state after it is not the settled one | the bench reads the amplifier's own outputs (aop - aon); the operating points are treated in the design review |
| The estimated wire loads were far low | extracted f1p/f1n 107/113 fF against 15, vop/von 72/95 against 20, vcms/vcmr about 140 against 5 | the estimates stay only for drawn blocks run as schematics (cells/wires/); the chain runs the extracted netlists |

## The filter for the chain's noise (second phase, R9)

Runs are `signoff sim signoff/bridge_afe.toml BENCH --corner C` on the schematic during the redesign.

| what failed | cause | fix |
|---|---|---|
| H(0) 0.667% off at ss_hot, N = 31 (lpf_h0) with the first-cut cell in the new topology | go of about 26 nS a side against G of about 5.2 uS: the PMOS cascode (16/2) at 0.278 V with gm/gds 28, the lower input channel in triode | attempts at ss_hot, N = 31: upper channel 160/3 (0.499%); with 6/12 loads and 24/3 cascodes (0.284%); a 1/6 + 1/6 bias diode gave the cascodes 0.367 V but the loads left saturation (0.364%); 320/3 over 40/12 (0.203%). Kept: 320/3 over 40/18, 9/12 loads, 32/4 cascodes, 1/6.5 + 1/6.5 diode: 0.25% worst over the five corners, cascodes at 0.343 V |
| H(0) at +-245 mV: the slope over the last 10 mV 0.81 to 0.93% low at ss_hot | in G1 and G4 the rising input drives the falling output, and at full scale the upper input channel keeps only 0.070 V of Vds at N = 0 | the 40/18 lower channel lowers its source; the full-scale chord is within 0.25%. The end slope is still 1.09% low at ff_hot, N = 0 (printed by lpf_h0 as a linearity figure) |
| cutoff 8.97% at ff with three-wide triode and follower devices: Q 0.735 at -40 C and 0.707 at 105 C | the kit's narrow-width effect differs between a one-wide and a three-wide device, so G3/G2 moved 8% with temperature | the triode and the follower are k copies of the one-wide device; C1 cut from 245 to 225 pF to bring Q back to 0.707 at tt. Cutoff now 9.49% at ff, of which 5% is the code step at N = 4 |
| node 1's CM loop 33 to 42 deg with the 1 pF Miller pair | cm1 now steers six cells' loads | 64 x 64 um pair (64.5 deg at ff_hot); the output pair 36 to 45 um (58.9 to 69.4 deg), the master's 45 to 50 um (61.8 deg) |
| filter_noise 10.31 nV/rtHz at ss_hot after the previous fix | the three-wide cells' G had been 9% above 3 G | attempts: 120 kOhm tail resistors (9.32, H(0) 0.33%), 10/20 tail units (9.76), 10/20 units on 93 kOhm (9.45, but the tuning loop kept 14 deg at ss_cold and the noise bench read 97.8). Kept: 10/20 units on 80 kOhm, 9.76 |

## Design-review benches (second phase)

| what failed | cause | fix |
|---|---|---|
| clockstop read "not recovered" at every state at ss_cold, gain 14.5 before the stop | the signal was in the operating point, which at ss_cold was ngspice's transient fallback; the output was still rising 60 us later | the signal steps in at 5 us, after the operating point |
| clockstop read "not recovered" at tt, 2.4% above the final level before the stop, with the output during the stop no different from its path without one | the reference fell in the filter's step overshoot (about 4%) and its slow tail, which comes within 0.1% only about 200 us after the step | the stop starts 245 us after the step |

## After the CI run of 33c623c (drawn core, second-phase filter)

| what failed | cause | fix |
|---|---|---|
| ripple mean + 3 sigma 6.34 mV pp at ss_cold against 5 (3.27 with the first filter on schematics) | a measurement artifact: the 100 to 150 us window still held the filter's settling from the operating point (sample 2 drifted from -4.8 to -1.1 mV across it), and the bench took the drift's peak to peak as ripple. Read again from the same 8 ss_cold records with the drift taken out (each point less its one-period running mean): mean + 3 sigma 0.392 mV on 100 to 145 us, 0.396 on 60 to 75, 0.378 on 40 to 55; per sample 0.004 to 0.315 mV | the bench writes the record and benches/ripple_post.py takes the peak to peak of v less its one-period running mean over the last four periods (57.5 to 77.5 us of an 80 us run); the drift is printed beside it (drift_mv), not counted |
| mismatch sample 7 at ff_cold: no operating point in offset and ripple | KLU reports a singular matrix during gmin stepping at a floating body node (sbody) of a triode device in G1 (xlpf.xgm.xmr); ngspice's Sparse solver converges on the same deck (vos 5.942 uV) | first `.options rshunt=1e12` (1 pA at 1 V from every node to ground) with KLU: sample 7 ran at ff_cold, but at ss_cold its transient operating point then ran for over 20 minutes in both decks. Now Sparse with rshunt in offset and ripple: sample 7 in 98 s at ss_cold and 150 s at ff_cold, sample 1 at ss_cold the same figure as with KLU (-0.559 uV); KLU is 1.7 times faster at tt (36 against 60 s for 45 us), so the other chain decks keep it |
| power-up at ss_hot and ff_hot did not end in 30 minutes | from about 31 us the step held near 1 ns: each longer step failed Newton, and the step cycled between 0.19 and 0.77 ns | the same rshunt: 200 us at ss_hot in 3.6 minutes (idd 604.6 uA, cm_err 0.867 mV, tune_err 1.30 mV) |
| offset read from ngspice's `meas avg` from 10 to 35 us moved by up to 18 uV with the length of the run (mismatch sample 2 at tt: -24.8 uV from a 35 us run, -35.0 from the same window of an 80 us run) | the demodulated record is the OTA's offset chopped into a square wave of +-67 mV, whose mean is the residual offset; `meas avg` takes the time points inside the window and divides by their own span, so up to a 100 ns step at each end is left out, 0.4 mV of the 25 us mean at that amplitude | the deck writes the record and benches/offset_post.py takes the trapezoid integral over exactly the window, with the record interpolated at its ends (afe.wave.window_mean, which the step, clock-stop and trim measurements share); the same record then reads -17.44 uV over 10 to 35, 20 to 80 and 55 to 80 us |
| the offset window from 10 to 35 us read 0.215 uV at ss_cold (sample 1) against -0.511 from 55 to 80 us | at ss_cold the operating point comes from ngspice's transient fallback, and the amplifier still settles in the third and fourth clock periods | the window is 20 to 45 us of a 45 us run: -0.559 uV there |
| CI over 30 minutes | extracted chop_in has 130 MOS against 46 (the chopped transients about double); ota_ol's DC sweep on the extracted OTA and rfb about 10 minutes a corner | the DC sweep went (nothing read its output); the offset record is 35 us (its mean from 10 to 35 us is within 0.03 uV of the mean from 20 to 80 us at all 12 tt samples); the ripple record 80 us with the running-mean measurement |

## The model, afe_ctrl and the planted faults

| what failed | cause | fix |
|---|---|---|
| the model bench's DC sweep put its first point, at 0 V, on a wrong solution (-16.7 mV at the OTA output for 0 V in) | gmin stepping converged elsewhere for that one point; the points after it were right | the sweep holds no point at 0 V, and a point further than 1e-3 of full scale from the cubic fails the fit |
| the model bench stopped at ss_hot, ss_cold and ff_hot: "sweep is not smooth" (35 to 67 uV off at +-10.5 mV, against 26 uV allowed) | the smoothness bound was 1e-4 of full scale; the chain's fifth-order rest at the sweep's ends reaches 2.6e-4 | bound 1e-3: the wrong-solution point above is 4.4e-2 off |
| gain_err_pct 5.58% at ss_cold (model 24.541, chain 23.243) | the chopped chain's reference run started from ngspice's 10 us transient operating point, and the filter was still far from settled over 40 to 60 us (the step bench's settled gain there is 24.520) | `optran 1 1 1 1u 400u 0` in that deck, as the noise and dc_gain decks take |
| `alterparam` and `reset` over the 32 codes cost about 2 minutes of the model bench | each reset reads the kit again | five voltage sources on the trim pins, stepped with `alter` (26 s) |
| the first planted tuning-loop fault, tune_amp's integrating capacitor at half its units (5 pF), was not caught: pm_lpf 60.16 deg at ss_cold against 60 | the second-phase filter's tuning loop has more margin than the first (49 deg with 5 pF then) | the fault is the capacitor left out of the netlist: 48.1 deg at ss_cold |

## Third phase: the cutoff

| what failed | cause | fix |
|---|---|---|
| Cutoff error after the 27 C trim 6.31 to 9.49% (trim at five corners, worst ff_hot), half a point under the 10% limit | Vref = iv R_v with iv from the PTAT reference, so fc followed R_v's body coefficient: -4.41% at 105 C and +2.88% at -40 C (scratch split at the trimmed code); at ff the code step at code 4 added -3.61% | iv as a weak-inversion 1:4 pair's Vgs difference over a copy of one R_v half (bias_dac): 1.19 to 2.70% (trim at five corners) |
| The iv generator's loop kept -3 to 17 deg (standalone deck of the generator at tt, ss and ff, -40 and 105 C) | one gain node (the dense side's drain) with no capacitor of its own, crossing at 5 to 10 MHz beside the loop's next poles | 3.4 pF PMOS-lvt gate capacitor from that node to vdd: 74.6 to 76.4 deg at 126 to 138 kHz (0.8 pF of MIM gave 53.6 to 58.7 deg) |

## Third phase: simulation cost (R21)

| what failed | cause | fix |
|---|---|---|
| Magic's hierarchical extraction of ota_fc held 2,752 fF of wiring against 3,330 in signoff's flat one, and rfb's netlist came out with no ports | the kit's device cells were extracted one by one, and Magic reads rfb's GDS labels as plain labels, not ports | layout/extract.tcl flattens the cell and makes every label a port before extracting: the same capacitance as signoff's to the attofarad |
| Magic's merged netlist put 1,958 um^2 of drain on the input pair a side against 65 (ota_fc) | the merged device keeps one finger's area, or the group's whole area, and ngspice multiplies it by M | each copy gets its group's sum over M, net by net |
| shared evenly, the perimeters that BSIM4 keeps in ota_fc's pfet_01v8_lvt fell from 2,504 to 2,267 um | BSIM4 takes the gate width off each device's perimeter and stops at zero, and Magic puts a shared strip's whole perimeter on one finger | the sum of what BSIM4 keeps is shared, with the width added back once a copy |
| M copies alone gave the current of eight w = 4, l = 4 NMOS 0.60% sigma against 0.24% for eight separate fingers (30 groups at tt, one deck) | ngspice draws one mismatch sample for a device of M copies, with one finger's sigma | mult = M, which the kit's models take into vth0's sigma: 0.22% |
| step.gain 24.577 merged against 24.569 per finger at tt, 24.538 against 24.530 at ss_hot (24.521 against 24.520 at ss_cold) | the bench's integration error at ngspice's default reltol, which differs with the netlist: the chopped DC gain read 24.5971 against 24.5861 at reltol = 1e-3 and 24.6345 against 24.6346 at 1e-4 (offset deck with a 5 mV step from the start, tt, no mismatch) | none: the merged netlist is kept; the gain row's figure carries about 0.2% of integration error against its +-3% limit |
| ripple sample 7 at ss_cold read 0.270 mV with KLU against 0.316 mV with Sparse and rshunt (merged netlist) | both start from ngspice's transient operating point, which differs between the solvers; the filter's tail over the window was -25.4 mV against -5.6 mV | recorded; far from the 5 mV limit. A settled start at ss_cold (a longer record or a DC operating point) would remove it |
| CI's summed simulation time 13,494 s against 10,000, and 38.5 minutes of wall time against 30 (CI run of 261f93a, 8 cores; 10,261 s and 28.2 minutes in the CI run of 2685ddd; the CI run of 522b1f5 summed about 21,700 s) | the 100 mismatch runs of the chopped chain are 7,310 s of it, and with eight runs at once each takes 1.3 to 1.5 times its time alone (offset 65 s a run in CI against 45 to 54 s alone); a quarter of the chain's time points are rejected at the clock edges | open: fewer rejected points at the chopper edges (not tried), and a DC path for gm_cell's well network so that no sample needs Sparse; on signoff/pending |

## Fourth session: simulation cost and the command benches' init

| what failed | cause | fix |
|---|---|---|
| CI's summed time stayed over 10,000 s after the merged extraction and KLU (attempt 2 of the budget: the table above is attempt 1) | the schematic blocks still held every unit as its own instance: 5 x 64 tail and load elements in the filter's gm_cells, 62 MOS in nine groups in bias_dac; one offset sample at tt spent 12.97 s of 20.9 in matrix load | each group of equal units is one instance with m = mult (f7b0db9): 16.3 s for that sample, nominal figures at tt unchanged (doc/design.md, Simulation cost); the CI run of f7b0db9 summed 6,535 s in 17.6 minutes, SIGNOFF PASS on all four configurations |
| ff_cold runs take twice the time of the other corners | 8.4 Newton iterations a time point against 4.2 at tt, at chop_out's gates 10 to 30 ns after each clock edge (bisected with ideal stand-ins, doc/design.md) | none: chop_out's timing sets the offset row; recorded |
| model.chain_gain read 24.737 at tt on f7b0db9 against the step bench's 24.578 (24.579 before) | model/run.py and trim/run.py write their own .spiceinit into the run folder, which ngspice reads before signoff's (SPICE_USERINIT_DIR), so their decks run without ngbehavior=hsa: the kit's res_high_po then counts its two parasitic capacitors at m = 1 instead of 0.5 (eight 86 um units at 1 V and 100 MHz: 15.3 uA of capacitive current against 7.65 uA, merged or separate alike), and the chopped transient's edge glitch, whose area is the settling loss, moved (s = 0.217% against 0.821%) | tried: both scripts leave no .spiceinit, so signoff's init applies: the chopped gain reads 24.59961 as before, chain_gain 24.580, cutoff at tt 2.154% (2.1665). Not landed: under hsa every point of model's DC sweep (chain_dc) needs gmin stepping, 130 s at tt against 18 s; KLU, itl2 = 200, rshunt, ideal stand-ins for bias_dac, the choppers, the filter's cells and the fixture's B-sources did not change it. Open, on signoff/pending |

## Fifth session: afe_ctrl in the chain through d_cosim

| what failed | cause | fix |
|---|---|---|
| A first small deck with d_cosim ran to its end with the trim pins at the reset word although the logic never ran | sim_args named the compiled logic without its .vvp extension; vvp said "Unable to open input file", d_cosim warned of 0 co-simulator ports, and ngspice went on | the decks name the file whole, and each deck loads a word that turns the outputs and measures its latency: a logic that does not run voids the run |
| The trim word and chop_en read 0 at the operating point (code 0, chop_en 0) | d_cosim starts its outputs at ZERO and does not run the logic before the transient | the wrapper benches/afe_ctrl_cosim.sv sends trim[4] and chop_en inverted and the deck's ~ restores them, so ZERO is the reset word (16, chop_en 1) |
| A deck with `op` then `tran` and a d_cosim instance stopped at 0% CPU and did not end in 10 minutes | a second start of the co-simulation in one ngspice run; not traced further | the decks run one transient only |
| With the .vvp missing, ngspice hung in about one run of three (4 of 12 in a loop), both threads waiting in ivlng.so (run_vvp and cr_yield_to_sim) | ivlng's handshake when vvp fails to start | make builds the .vvp before any sim or signoff (`make cosim`); a missing build shows as a time-out, which fails. The known-answer test uses a compiled logic whose outputs never move instead of a missing file |
| The step deck's time steps would change with an A device in the circuit | ngspice lowers trtol from 7 to 1 for the whole circuit ("Reducing trtol to 1 for xspice 'A' devices") | `set xtrtol=7` in both decks: the step's gain and settling time at tt are those of the source-driven deck (24.578, 40.456 us) |

## Third phase: the planted faults

| what failed | cause | fix |
|---|---|---|
| A first trial of the replacement fault, bias_dac's ibias_ota mirror at 100 units instead of 50, left stb unchanged at all five corners (pm_dm 65.632 deg at ff_cold, as without it) | stb and ota_ol bias the OTA from an ideal PTAT sink, so no slip in bias_dac reaches them | the fault is 5 units instead of 50, aimed at the noise row, whose chain takes ibias_ota from bias_dac: 30.006 nV/rtHz at tt and 34.84 at ss_hot (signoff sim on a copy of 522b1f5) |
| The planted tuning-loop fault's note read 48.1 deg, and its patch applied only with an offset, after the level loop was resized | the patch's context and the loop's margins moved with tune_amp | the patch remade on the new cell; without XCC, pm_tune is 53.754 deg at ss_cold (stb_lpf at five corners on a copy with the patch) |
| The trim's transient search reads fc 1.0 to 1.5% above the .ac check at the codes it picks, so it keeps the lower code (code 4 at ff: -3.61% by .ac, where code 5 gives +1.01%) | not found yet: the 10 kHz tone's fitted amplitude against A(DC) from the two DC levels reads high | found and mended in the review repairs (below): the 0.1 V tone |


## The filter drawn (R22)

| what failed | cause | fix |
|---|---|---|
| lpf's first LVS: 104 nfet_01v8 and 139 pfet_01v8_lvt against 34 and 69 (parallel ones joined), 204 poly resistors against 64 | each drawn tail and load unit had its own source node, while the schematic's eight units a side share one (m = mult = 8), so the units were not parallel | the units of a side share a source net (mosdeg's snet), strapped in the channel below the row |
| lpf's second LVS: vcm lacked the sense pairs' ten gates | gm_parts prefixed every net not in a cell's port map, and vcm is not mapped, so each cell had its own vcm | vcm passes through unprefixed like vdd and vss |
| Magic DRC, first draft: LU.2, LU.2.1 and LU.3 (N- and P-diffusion more than 15 um from a tap) at G1/G3 | the k = 3 units were single fingers 30 and 27 um tall, and the pair fingers 40 um, with taps only in the channel above or in the device's own ring | k = 3 units as three fingers of the k = 1 unit (10 and 9 um), pair fingers 20 um |
| Magic DRC, first draft: N-tap not enclosed by n-well (diff/tap.10), n-well width and spacing, metal3 spacing | the channel's n-tap ran past the end of the n-well row under it; a guarded PMOS's ring stub and source stub 0.57 um apart landed on one track, so their via pads touched | the n-tap ends with the n-well row under it; a ring whose body is the source joins it on metal1 in place of a second stub |
| Magic DRC, first draft: nwell.4 (n-well without a metal-connected tap) at one pair well, the other nine passing | not traced: the ring's tap was on its left side only | each pocket's ring is tapped on both sides; DRC 0 since |

## Review repairs (R30, R31)

| what failed | cause | fix |
|---|---|---|
| Under signoff's init the model bench's DC sweep took 119 s at tt (18 s before); Newton failed from the previous point at every point, and a 0.25 mV step failed as often as a 1 mV one | not traced; only the init differs (ngbehavior=hsa), and the earlier session's KLU, itl2, rshunt and ideal stand-ins did not change it | the init kept (afe/spice.py refuses to run without it) and the sweep at 2 mV steps, 16 points: 82 s, the same A, a3 and model figures at tt |
| The trim's r read 0.4 to 1.45% above the .ac ratio at the same code and netlist (+0.78% at tt, +1.45% at ff) | the tone's level: the filter's G rises with signal level; the fit window, settling, DC window, source resistance, step and init moved r by under 0.03% | the tone at 10 mV (at most 0.18% high), the DC steps kept at 0.1 V; a known-answer test with a level-dependent Gm-C model fitted to ff (tests/test_trim_measure.py) |
| CI's time over budget after the repairs: 13,380 s summed and 36.0 minutes (CI run of a355b93), against 10,000 s and 30 minutes (8,339 s and 23.5 minutes on 9af746c) | the model bench +1,089 s (gmin stepping at each DC point under signoff's init, and the new G4, G2 and gate-capacitance sweeps); the unchanged chain transients 1.4 to 1.7 times their earlier time, not traced | open (attempt 1): the model's new sweeps to be made cheaper (fewer gate points, one .ac sweep), and CI to be re-run on an idle machine to separate the machine's share; on signoff/pending |
| The model's THD with G2's and G4's laws added (quintic fits) stayed 1.1 dB (ss_cold) and 1.6 dB (ff_cold) from the transistors' | a third-order term that grows with frequency was missing: the input pairs' gate charge, which G2's and G4's mostly cancelling currents leave exposed (G2 alone: its third-harmonic gate current -84 dBc at 2.5 kHz, -78 at 5 kHz, ss_cold) | the gates' charge past its linear part in the model (tau3_gate, tau5_gate), and a seventh-order term in each law for HD7: within 0.74 dB at every corner |
| The model bench's first run with the gate charge stopped on "sweep is not smooth" (tt) | the gate capacitance has a cusp at 0 V (0.6603 pF against 0.6628 pF at +-20 mV), which a fit of the capacitance cannot follow | the charge is integrated from the .ac points and fitted instead (extract.charge_law) |
| With the model's new scalar words, the logic bench would have failed in CI: its parameter writer (tb/model_params.py) still wrote seven words, and write_params refused the file | the parameter file's layout changed in model/extract.py and model/bridge_afe.sv, and the logic bench's own writer was not in the same change | tb/model_params.py writes the new words as zeros (a355b93); the CI run started before the fix was stopped, and the run of a355b93 gave the logic bench 0 failures |

## The OTA's phase margin on its real load

| what failed | cause | fix |
|---|---|---|
| stb, once it loaded the OTA with chop_out in phase A into lpf with bias_dac and the top level's wire estimates (10 pF on each filter output), read pm_dm 57.38 deg at ff_hot and 57.86 at ff_cold (61.43 at tt), pm_cm 60.94 and 60.23 (`signoff sim` on ea766c3's ota_fc, drawn) | Cc 0.51 pF and Rz 5.3 k were sized for ~1.3 pF on each output; chop_out and G1's three input pairs add ~3.4 pF behind ~2.3 k, which pulls the output pole down towards the 6 MHz crossover. The bench's 1 pF a side stood in for that load and hid it | Rz ~16 k (4 segments of 17 um), Cc unchanged: the LHP zero sits on the loaded output pole; pm_dm 65.91 (ff_hot) to 78.57, pm_cm 63.50 (ff_cold) to 72.78 (stb at five corners, drawn ota_fc, this change) |
| First attempt: Cc 0.61 pF with Rz ~10.5 k gave pm_dm 65.89 to 75.56 and pm_cm 62.45 to 71.13, but the step's gain at ss_cold fell to 24.437 from 24.516 (offset 3 sigma -23.8 to 24.9 uV at tt, ripple 0.835 mV at ff_cold) | a larger Cc lowers the crossover (4.50 against 4.99 MHz at ss_cold), and the chain loses gain in the slower settling after each chopper edge | left out; Rz alone moves the zero and keeps the crossover, and the gain at ss_cold reads 24.503 with Rz 16 k |
| Scratch trials on the extracted netlist at ff_hot (Cc, Rz edited in signoff's deck): Cc 0.69 pF alone 63.6 deg, Rz 10.6 k alone 61.5, Rz 16 k alone 65.9 (66.2 at ff_cold) | Rz near (1 + C_load/Cc)/gm2 cancels the output pole; below it the zero sits too high | Rz 16 k kept |
