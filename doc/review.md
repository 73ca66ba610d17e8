# Design review: findings and the runs that answer them

Each finding of the design review of the plan (R1 to R8), and each case of the second review of
the plan (S1 to S4), with the test or run that shows it and its state now. Figures name the run
that printed them: `signoff sim signoff/bridge_afe.toml BENCH --corner C` is written
"BENCH at C"; "CI" is the `signoff run` of .ci/run named in the README's results table. All
figures are schematic (no block is drawn yet); none is from the model, which is not built.

## Findings of the design review

| finding | test or run | state | figures |
|---|---|---|---|
| R1: a current-tuned cell cannot meet linearity, trim range and temperature together | master-slave tuning (a fifth gm_cell and tune_amp set vtune so that G = I(N)/Vref); the trim bench prints fc at N = 0, 16, 31 at 27 C at each corner and the trimmed fc at 27, -40 and 105 C (row cutoff); stb_lpf breaks the tuning loop (pm_tune_deg) | met (schematic) | trim at tt: fc_err 5.08%, fc(0) 5.67 kHz, fc(31) 16.02 kHz; at ss_cold (= ss_hot: the trim uses process and supply): 6.72%, 4.36, 12.39 kHz; at ff_cold (= ff_hot): 6.43%, 7.67, 21.35 kHz; code 0 or 31 is a failed trim in trim/search.py (tests/test_trim_search.py); pm_tune 79.8-90.7 deg before the last gm_cell change, pm_min of stb_lpf 61.2-65.8 deg after it, at the five corners |
| R2: full scale plus the chopped OTA offset overdrives G1 | `make overload`: the step bench at +10 mV full scale at ss_cold (bench overload); lpf driven through 2 kOhm with 245 mV +- 128 mV at 200 kHz at code 0, ss_cold (bench lpf_overload, budget: DC within 0.4% of 245 mV) | the chain holds; G1's own compression is open | overload at ss_cold: gain 24.383 at 10.0 mV, settled in 53.5 us (the 5 mV step at ss_cold read 24.674 with the earlier rfb count of 51/2, an estimated 24.43 with 101/4); lpf_overload at ss_cold: -1.00% (missed; -0.80% with the first filter, -0.91% after the tuning change) |
| R3: three CM loops on filter node 1 | one CM sense per node in lpf (G2's holds node 1 for G1, G2, G3 through cm1; G4 holds the output; the master its own); stb_lpf breaks each CM loop and the tuning loop of the whole lpf with bias_dac | met (schematic) | stb_lpf pm_min_deg: tt 64.95, ss_hot 61.18, ss_cold 65.79, ff_hot 63.13, ff_cold 64.69 (worst loop: the master's CM at ss_hot, node 1 at ff_hot) |
| R4: rfb's matching fights Rf's own lag | Cf = 40 fF MIM across each Rf is part of rfb; Rin 253 um^2; stb closes the OTA with rfb and Cf in place at every corner | met (schematic) | stb at ff_cold: pm_dm 75.3, pm_cm 71.2 deg; at ss_hot: 84.1, 76.0 deg; at tt 79.9, 74.3 deg |
| R5: the step bench would divide by the wrong input | the step bench divides by dvoc = vdd((R+dR)/(2R+dR) - 1/2) from its own vdd and arms (benches/chain_fixture.inc); tests/test_step_dvoc.py runs that fixture in ngspice | met | 4.50 mV at 1.62 V, 5.50 mV at 1.98 V, and the bridge's own node voltages agree with the formula to 1e-4 (pytest) |
| R6: the filter's unchopped offset would garble the trim | trim/measure.py takes A(DC) from a +V and a -V level of one transient; tests/test_trim_measure.py adds 20 mV of output offset to the records and gets the same r and the same code; the offset bench prints vos_chain_uv | met for the trim; the chain's output offset is reported | pytest: same code (13) with and without 20 mV; offset at tt (12 samples): vos_chain_uv from -163 to +311 uV, sigma 148 uV referred to the bridge: the filter's own offset and what is left of its settling from the operating point in the 80 us run, not told apart |
| R7: the filter's DC gain is 1 - go/G | `make lpf_h0`: lpf with bias_dac, H(0) at N = 0, 16, 31 at ss_hot and ff_cold (budget 1 +- 0.3%) | open at ss_hot | lpf_h0 at ss_hot: worst 0.565% (N = 31), at ff_cold: 0.117%; the gm_cell alone has G/go of 51.3 dB at ss_hot, about 0.27% of it; the rest is not traced |
| R8: the filter's noise line was not reachable as sized | `make lpf_noise`: .noise of lpf with bias_dac, referred to the bridge, at tt and ss_hot; also the project's row filter_noise (<= 10 nV/rtHz), on signoff/pending | open (two attempts) | lpf_noise at tt: 17.84 nV/rtHz, at ss_hot: 23.52 (71.8 and 96.6 before the degenerated tail and load units); the amplifier's own figure (noise) is 20.80 at tt and 25.07 at ss_hot, so the chain's input noise at 1 kHz is about 27 nV/rtHz at tt, root-sum-square |

## Cases of the second review

The second review read the plan and the specification without simulating. Each case below was
checked by the run named; all four held for the plan as it stood.

| case | what it found | answer | state |
|---|---|---|---|
| S1 | one folded-cascode stage driving Rf + Rin (~260 k a side) cannot give 86 dB; the gain would be 5% low and move 1-2% with resistor and gm spread | ota_fc has a class-A common-source output stage inside both loops, with Miller RC compensation; the 86 dB is a row of the project's own (ota_gain) measured with rfb and the chain's load on the outputs (bench ota_ol) | fixed: ota_ol DC gain with rfb 101.0 dB at tt, 89.5 at ss_hot (the lowest), 97.9 to 103.3 elsewhere |
| S2 | the start-up row could not see the tuning loop resting at a rail: every common mode stays right while the corner is wrong | powerup prints tune_err_mv, the tuning loop's own error |v(vsp) - v(vsn)| across tune_amp's 250 kOhm after the supply ramp (a loop resting at a rail reads 40 mV or more), held by the project's row startup_tune (<= 10 mV) | fixed: tune_err_mv after the ramp 0.52 to 1.70 mV over the five corners (CI run of commit 2c261b2); the first form of the row, against a solved operating point, is in doc/failures.md |
| S3 | no duty limit on clk, though the residual offset is the OTA offset times the duty error: 49/51% gives 90 uV | the clk port's duty is 50 +- 0.3% (README, Ports); the offset bench runs its clock at 50.3% | fixed: offset, 12 samples a corner: mean +- 3 sigma within -27.1 to +27.6 uV over the five corners (CI run of commit 8f717c3) |
| S4 | cfg_load could miss a trim word or load the wrong one (no pulse width or hold time) | afe_ctrl is not built; the rule (cfg_load high and the word stable for at least three clk periods, three periods low between loads, tested at those limits at arbitrary phase) stands in its row on signoff/pending | not built yet |
