Design review
=============

The plan was reviewed twice before design work: the first review gave findings R1 to R8, a
second reading of the first cut gave S1 to S4, and the second-phase plan (the chain's whole
noise, the drawn core, CI time) gave R9 to R18, and the third-phase plan (margins, CI on two cores,
the filter drawn) R19 to R28, and the fourth-phase plan (the review's repairs and the whole
macro drawn) R29 to R39. S5 to S7 are measurement errors found in
the runs on the drawn core and filter. Each finding below has its failing case, its
severity, the fix or the reason for none, and the test or run that covers it, with its state.

A run written ``BENCH at C`` is ``signoff sim signoff/bridge_afe.toml BENCH --corner C``; "CI"
is the ``signoff run`` of ``.ci/run`` named in the README's results. Figures are on the
schematic unless marked layout.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 26 24 12

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run
     - state
   * - R1
     - a current-tuned degenerated Gm cell cannot meet linearity, trim range and temperature
       together: at ss the code rails at 31
     - serious
     - master-slave tuning (a fifth gm_cell and tune_amp set vtune so that G = I(N)/Vref)
     - trim bench, rows cutoff and trim_steps at five corners; stb_lpf breaks the tuning loop
     - met: cutoff 1.19 to 2.70% over the five corners after R19, 5 measurements, fc(0) at most 7.01 kHz and fc(31) at least 14.39 kHz (trim at five corners, schematic, PTAT iv generator, 2026-12-24); CI figure in the README
   * - R2
     - full scale plus the chopped OTA offset overdrives G1; its cubic term rectifies the
       square wave and lowers the gain
     - serious
     - G1 linear range and its compression in the gain budget; OTA offset sigma <= 1.5 mV
     - ``make overload``: overload at ss_cold (+10 mV), lpf_overload at ss_cold (245 mV +- 128 mV
       at 200 kHz, budget 0.4%)
     - open: lpf_overload +1.30% at ss_hot, +1.30% at tt, -0.58% at ss_cold, -0.12% at ff_hot, -0.53% at ff_cold against 0.4% (new filter, five corners); the chain at +10 mV: gain 24.498 at ss_cold and 24.529 at ss_hot at +10 mV, settled in 53.3 and 56.0 us (overload on the drawn core, new filter); on signoff/pending
   * - R3
     - three common-mode loops on filter node 1 fight through their sense offsets
     - serious
     - one common-mode sense per node
     - stb_lpf: every CM loop and the tuning loop of the whole lpf, row pm_lpf
     - met: pm_lpf 61.8 to 66.5 deg over five corners (stb_lpf, new filter)
   * - R4
     - rfb's matching area gives Rf a distributed lag that eats the OTA's phase margin
     - serious
     - Cf (MIM) across each Rf; Rin 253 um^2
     - stb, rows pm_dm and pm_cm at five corners; ota_fc configuration on the drawn block
     - met: figures under R40
   * - R5
     - the step bench would divide by a nominal 5 mV at 1.62 and 1.98 V
     - serious
     - divide by dvoc from the bench's own vdd and arms
     - tests/test_step_dvoc.py (pytest)
     - met: 4.50 mV at 1.62 V, 5.50 mV at 1.98 V
   * - R6
     - the filter's unchopped offset garbles a trim read from one level
     - serious
     - A(DC) from a +V and a -V level of one transient
     - tests/test_trim_measure.py adds 20 mV of output offset and gets the same code
     - met (pytest)
   * - R7
     - the filter's DC gain is 1 - go/G and moves with corner and code
     - moderate
     - cascoded cells, G/go >= 50 dB (57 dB after R12)
     - ``make lpf_h0``: H(0) at N = 0, 16, 31 at ss_hot and ff_cold, also at +-245 mV input
       (budget 1 +- 0.3%)
     - met: h0_err_pct 0.076 to 0.250% over five corners at N = 0, 16, 31, near zero and as the +-245 mV chord (lpf_h0); the end slope at full scale is 1.09% low at ff_hot, N = 0 (printed, not budgeted)
   * - R8
     - the filter's noise line was not reachable as sized
     - serious
     - split degenerated tails and loads, then R9
     - lpf_noise at tt and ss_hot, the project's row filter_noise (<= 10 nV/rtHz)
     - met: filter_noise 7.20 at tt and 9.76 at ss_hot (noise bench, new filter)
   * - R9
     - the chain's input noise is the amplifier's and the filter's together: 27.4 nV/rtHz at tt
       and 34.4 at ss_hot on the first filter
     - serious
     - damping moved to the output integrator, G1 and G3 three cells wide, C1 = 6 C2
     - noise prints vn_chain_nv; the project's row chain_noise (<= 30) at five corners
     - met: vn_chain_nv 17.98 to 26.90 over five corners on the schematic (noise); CI figure on the drawn core in the README
   * - R10
     - the gain and noise rows are owed on the drawn core
     - serious
     - chop_in, ota_fc and rfb drawn by Magic scripts; each has its own analog configuration,
       and bridge_afe runs on their extracted netlists
     - signoff run on signoff/chop_in.toml, ota_fc.toml and rfb.toml (DRC, LVS, one row each);
       bridge_afe.toml with the three layout keys
     - built: signoff/chop_in.toml, ota_fc.toml and rfb.toml each ended SIGNOFF PASS (DRC 0, LVS matched; noise 17.23 to 25.07 nV/rtHz, pm_dm 72.6 to 81.5 deg, gain 24.740 to 24.818); areas in the README
   * - R11
     - CI time grows past 30 minutes with extraction
     - moderate
     - KLU in the chain transients, shorter settling before the step, five filter cells kept
     - CI time per bench in the README
     - measured: the README gives the CI time and each bench's time
   * - R12
     - moving the damping to the output doubles the filter's DC-gain error: H(0) = 1 - 2go/G
     - serious
     - G/go >= 57 dB at ss_hot, N = 31, with >= 0.32 V across the cascodes
     - lpf_h0 at ss_hot and ff_cold, N = 0, 16, 31, near zero and at +-245 mV
     - met: cascodes at 0.343 V at ss_hot, N = 31 (an operating-point deck of G4, not committed); h0_err_pct 0.250% worst
   * - R13
     - four more gm_cell instances would add 37% to the chain's devices and eat CI time
     - serious
     - G1 and G3 are k-wide cells, one instance each: the filter keeps five cells
     - cells/lpf.spice (five gm_cell instances); CI time in the README
     - met: five gm_cell instances
   * - R14
     - the offset deck cannot drop the filter: G1 alone has no bias without lpf's loops
     - serious
     - the offset deck keeps lpf; time is won elsewhere
     - benches/offset.sp includes the whole chain
     - met
   * - R15
     - k = 2 misses the filter_noise row (11.8 nV/rtHz at ss_hot)
     - moderate
     - k = 3
     - lpf_noise at ss_hot
     - met: 9.76 nV/rtHz at ss_hot with k = 3
   * - R16
     - drawn blocks run as schematics without wire loads in other blocks' configurations
     - moderate
     - each drawn block's estimated loads are in cells/wires/CELL.spice, which ``make wires``
       inserts into the simulation-only copy build/sim/CELL.spice; LVS reads cells/CELL.spice
     - the analog configurations name the sim copies of the other drawn blocks
     - met: the three analog configurations list only their own block; benches/leaves.inc includes build/sim copies of the others
   * - R17
     - ABABA over BABAB is not a common centroid
     - serious
     - six input instances a side, ABABAB over BABABA
     - cells/ota_fc.spice and layout/ota_fc.tcl; LVS in signoff/ota_fc.toml
     - met: LVS matched with six instances a side and their dummies
   * - R18
     - rfb holds 66 units, not 58, and Rin at the centre matches Rf only against a linear
       gradient
     - serious
     - 66 units and two dummies in one row, Rin's units spread through Rf's
     - layout/rfb.tcl; LVS in signoff/rfb.toml
     - met: LVS matched, 68 units in one row, Rin at s = 4, 12, 20, 28 of each side
   * - R19
     - the trimmed cutoff had 0.5 points of margin: 9.49% at ff against 10%, most of it R_v's
       temperature coefficient (-4.41% of fc at 105 C, +2.88% at -40 C) and the code step at
       ff's trimmed code (-3.61%)
     - serious
     - iv from a PTAT voltage (the Vgs difference of a 1:4 NMOS pair in weak inversion) across a
       copy of one R_v half, so Vref follows T as I(N) does and G loses R_v's coefficient; the
       split of the error into its terms is in doc/design.md (tune_amp, Cutoff error terms)
     - trim at five corners and at the six crossings; stb_lpf, lpf_h0, lpf_noise and step at tt
       before and after
     - met: cutoff 1.19 to 2.70% over the five corners, 0.28 to 3.61% at the crossings
       (``signoff sim``, 2026-12-24); H(0) error 0.276% at ss_hot (was 0.250), filter noise
       7.72 nV/rtHz at ss_hot (was 9.76); CI figure in the README
   * - R20
     - tune_amp's Vref level loop had no stability shown
     - serious
     - stb_lpf drives the level OTA's reference pin and reads T = H/(1 - H) (the loop closes
       inside the cell; a probe at the iv pin reads no loop); the loop was found at 7.6 to
       23.6 deg and resized (tail I(N)/2, pair L = 4, 24-unit PMOS source, 4 pF Miller MIM); the
       project's row pm_level (>= 60 deg)
     - stb_lpf at five corners, and at codes 0 and 31 at ss_cold and ff_cold; checked against a
       Middlebrook break at XA1's gate in a scratch copy (within 0.13 deg)
     - met: pm_level 76.5 to 79.4 deg over the five corners at N = 16, 69.1 worst (ss_hot,
       N = 31); pm_lpf 62.8 worst (ff_hot); CI figure in the README
   * - R21
     - CI's summed simulation time (about 21,700 s in the CI run of 522b1f5) does not fit a
       2-core machine in 120 minutes
     - serious
     - the drawn blocks simulated from Magic's extraction with parallel fingers merged
       (layout/extract.tcl through signoff's extracted keys: ota_fc 55 MOS instead of 278,
       chop_in 54 instead of 134), KLU in the offset and ripple decks, the chain-gain fault
       replaced by one aimed at the noise row
     - every figure on the per-finger and the merged netlist side by side (doc/design.md,
       Simulation cost); CI's summed time in the README
     - met: 6,535 s summed and 17.6 minutes of wall time (CI run of f7b0db9, 8 cores, after the
       schematic blocks' units became m = mult instances), against 10,000 s and 30 minutes;
       13,494 s (261f93a) and 10,261 s (2685ddd) before
   * - R22
     - the filter, the largest block, is a schematic, and its matching sets H(0), Q and the corner
     - serious
     - lpf drawn whole by layout/lpf.tcl: G1 and G3 interleaved unit by unit, G4, the master and
       G2 in one orientation with the master in the middle, C1 and C2 in one array on a common
       centroid with dummies (doc/design.md, lpf and gm_cell); every chain row runs on its
       merged extraction
     - signoff/lpf.toml (DRC, LVS, the locked cutoff row through the trim bench on the drawn
       filter); the loop transients, lpf_overload, lpf_h0 and lpf_noise on the drawn filter
       (section "The drawn filter" below)
     - met: DRC 0, LVS matched, cutoff 0.87 to 1.82% over the five corners on the drawn filter,
       five measurements (``signoff run signoff/lpf.toml`` on 809313b and in the CI run of
       9af746c, SIGNOFF PASS on both)
   * - R23
     - faults in lpf's schematic stop reaching the chain once lpf is drawn
     - moderate
     - the chain-gain fault moved to bias_dac, which stays a schematic: bias_dac_ota_units
     - the planted-fault table below
     - met: caught by the noise row (34.84 nV/rtHz at ss_hot); the model's settling loss moves
       with it
   * - R24
     - LVS of a drawn lpf would fail on gm_cell's and tune_amp's ideal wire-load capacitors
     - serious
     - the estimates of gm_cell, tune_amp and lpf are in cells/wires/ and reach only the
       simulation copies in build/sim/; lpf.toml and bridge_afe.toml read both cells from
       cells/, so stb_lpf runs them without the 5 to 30 fF estimates
     - lpf's LVS in signoff/lpf.toml and signoff/bridge_afe.toml
     - met: LVS matched (``signoff run signoff/lpf.toml`` on 809313b)
   * - R25
     - a switched-capacitor R_v is an open circuit in every linear analysis
     - serious
     - not used; R19 is met with a PTAT iv instead
     - trim, stb_lpf, noise run on the continuous-time R_v
     - closed
   * - R26
     - poly heads cannot cancel the body's coefficient in the models signoff loads
     - serious
     - not used; iv's copy of R_v has R_v's own length and width, so heads and body cancel alike
     - trim at five corners
     - closed
   * - R27
     - 10,000 s is out of reach once the filter is drawn unless the extraction is reduced
     - serious
     - the merged extraction of R21, which a drawn lpf takes too
     - CI's summed time in the README
     - met: 8,339 s summed and 23.5 minutes of wall time with the filter drawn (CI run of
       9af746c, 8 cores, five configurations), against 10,000 s and 30 minutes; the filter's
       extraction is merged as the core's (34, 49 and 69 MOS groups, 734 resistor segments)
   * - R28
     - a wrong count on iv or on a G1/G3 tail is trimmed out or reaches only the step bench
     - moderate
     - ibias_ota's count (5 units instead of 50), held by the noise row; stb and ota_ol bias the
       OTA from an ideal sink, so the rows ota_gain and pm_dm that the review suggested cannot
       see it
     - noise at tt and ss_hot, model at tt, on a copy with the patch
     - met: see the planted-fault table
   * - R29
     - the chain's output offset (the filter's own, not chopped) is on no datasheet
     - moderate
     - none in the circuit (G1 and G3 chopped in the current domain would be a later mode); the
       figure goes on the datasheet beside the residual offset, with the term that sets it in
       doc/design.md
     - benches/out_offset.sp at tt, ss_hot and ss_cold with the offset row's 12 mismatch draws
       (section "The chain's output offset" below)
     - met (a figure, not a limit): sigma 31.2 uV at tt, 39.9 at ss_hot, 27.9 at ss_cold, mean
       +- 3 sigma down to -152.0 uV (ss_hot), the largest drift of one sample -43.7 uV from
       ss_cold to ss_hot; the filter's own offset is 98 to 100% of the variance (``signoff
       sim`` on 8ae647c's circuit)
   * - R30
     - the trim and model command benches ran under their own .spiceinit, without signoff's
       ngbehavior=hsa
     - moderate
     - one runner (afe/spice.py) for both, which runs ngspice under signoff's init and fails
       without it; the model's DC sweep at 2 mV steps, because every point needs gmin stepping
     - trim at tt on the drawn filter, model at tt; the cutoff, trim_steps, model_gain and thd
       rows in CI
     - met: trim at tt unchanged (code 14, 0.8744%), model at tt gain_err_pct 0.0167, thd -68.19
       (``signoff sim`` on 03676ef); CI figures in the README
   * - R31
     - gm_cell's triode and follower were m = {k} without mult, so at k = 3 their mismatch was
       that of one device
     - minor
     - mult = {k} on both; the drawn filter's merged extraction already gave each group its mult
     - none with mismatch: the chain's mismatch runs take the extracted filter, whose merged
       groups carry mult = M from layout/extract.tcl, and the benches that run gm_cell's
       schematic (stb_lpf, the model's G1 alone) run without mismatch
     - met: cells/gm_cell.spice (03676ef)
   * - R32
     - chop_out is a schematic
     - serious
     - layout/chop_out.tcl with signoff/chop_out.toml (the locked noise row)
     - the next issues
     - open: signoff/pending, chop_out
   * - R33
     - bias_dac is a schematic
     - serious
     - layout/bias_dac.tcl, listed drawn in signoff/lpf.toml
     - the next issues
     - open: signoff/pending, bias_dac
   * - R34
     - nothing joins the drawn blocks: no GDS or LEF of the macro
     - serious
     - layout/bridge_afe.tcl, its LEF, signoff/macro.toml (the locked gain row on the whole
       macro)
     - the next issues
     - open: signoff/pending, macro
   * - R35
     - CI with the whole macro drawn must stay inside 10,000 s and 30 minutes
     - serious
     - each figure made once (R38)
     - CI's summed time in the README
     - open: 16,509 s and 47.9 minutes (CI run of 852aac9), over the budget; the same decks
       took 8,493 to 15,712 s in three runs on one other machine (CI runs of 0c81cb2, ae32a44
       and c759f6c) (signoff/pending, review:ci_time)
   * - R36
     - the whole macro's flat extraction would lose the inner names that the benches probe
     - serious
     - each placed leaf named as its schematic instance, every inner net labelled in the top
       cell, and a test that the merged netlist holds every probed node
     - with R34
     - open with R34. lpf's own probed nets (n1p, n1n, vtune, vrp, vrn, vsp, vsn, cm1, cm2,
       cmm) are labelled in layout/lpf.tcl, and powerup, model and lpf_loops read them on its
       extraction
   * - R37
     - the circuit fault that moves the model (bias_dac_ota_units) stops reaching any run once
       bias_dac is drawn
     - serious
     - the slip planted in the schematic and the layout script alike, with a build command that
       rebuilds the layout and merged extraction in the fault's copy
     - with R33
     - open with R33; caught today by the noise row (34.84 nV/rtHz at ss_hot, CI run of
       9af746c)
   * - R38
     - duplicated runs (the offset row again in chop_out.toml, a second trim for bias_dac, the
       step bench in macro.toml) would put CI past 30 minutes
     - serious
     - each figure once: chop_out.toml holds only the noise row, bias_dac is drawn in lpf.toml,
       macro.toml the dc_gain row
     - with R32 to R34
     - open with R32 to R34
   * - R39
     - parents and leaves that still run as schematics would lose their wire loads once the
       estimates move to cells/wires/
     - moderate
     - the Makefile writes a simulation copy for every cell with a file in cells/wires/, the
       fixtures include those copies, and the model bench lists what the gain row runs
     - chop_in.toml's noise and rfb.toml's dc_gain rows, which run the other blocks as
       schematics
     - partly met: gm_cell, tune_amp and lpf have their copies (WIRED in the Makefile) and
       benches/leaves.inc includes them; chop_out, bias_dac and bridge_afe move with R32 to R34
   * - S1
     - one folded-cascode stage driving Rf + Rin cannot give 86 dB
     - serious
     - class-A second stage with Miller RC compensation
     - ota_ol, the project's row ota_gain (>= 86 dB with rfb as load)
     - met on the schematic: 89.5 to 103.3 dB (CI run of 1d020e2); 92.1 dB worst at the crossings; the drawn core's figure is in the README's results
   * - S2
     - the start-up row cannot see the tuning loop resting at a rail
     - serious
     - powerup prints tune_err_mv, held by the project's row startup_tune (<= 10 mV)
     - powerup at five corners
     - met: startup_tune 0.63 to 1.73 mV over five corners (powerup, new filter, schematic); CI figure in the README
   * - S3
     - no duty limit on clk: 49/51% gives 90 uV of residual offset
     - serious
     - clk duty 50 +- 0.3% in the port table; the offset bench runs at 50.3%
     - offset, 12 samples at each corner
     - met on the schematic: mean +- 3 sigma within -27.1 to +27.5 uV (CI run of 1d020e2); the drawn core's figure is in the README's results
   * - S4
     - cfg_load could miss a trim word or load the wrong one
     - serious
     - pulse and hold rules on cfg_load
     - afe_ctrl's logic bench (tb/afe_ctrl_tb.sv: loads at random phase, at the rule's limits
       and inside them, three seeds of 4000 loads) and its reset test; rows logic_bench and
       logic_reset; the planted one-flop synchroniser (fault logic_one_flop_sync)
     - met: failures 0, reset_unknowns 0 (CI run of a0ba027); the planted fault gave 10,198
       failures. In the chain (step and power-up through d_cosim) the loaded word reached the
       pins at every corner, 2.19 periods after cfg_load and 2.5 to 2.7 ns after the rising
       clk (rows ctrl_word, ctrl_latency, ctrl_edge, ctrl_word_powerup; CI run of 6f4a315)
   * - S5
     - the offset figure was the mean of a +-67 mV chopped square wave read by ngspice's
       ``meas avg``, which leaves out up to a time step at each end of the window: the same
       sample read -24.8 or -35.0 uV with the run's length, against -17.44 settled
     - serious
     - the offset deck writes its record, and benches/offset_post.py integrates it over exactly
       20 to 45 us (five whole periods after the transient operating point has settled)
     - tests/test_offset_post.py (known offsets under a square wave, the end-point error shown);
       offset, 12 samples at each corner
     - met: mean +- 3 sigma within -27.87 (ss_hot) and +23.55 uV over the five corners, 12 samples each (offset and ripple at five corners with ``signoff sim``, drawn core, the decks of the S5 and S6 fixes, 2026-12-23); CI figure in the README
   * - S6
     - the ripple figure took the peak to peak of the output from 100 to 150 us, where the
       filter still settles from the operating point: 6.34 mV at ss_cold, all of it drift
     - serious
     - benches/ripple_post.py takes the peak to peak of the output less its one-period running
       mean over four whole periods (37.5 to 57.5 us of a 60 us run), and prints the drift
       beside it
     - tests/test_ripple_post.py (a triangle under a settling tail, factor of two, truncated
       and garbled records); ripple, 8 samples at each corner
     - met: mean + 3 sigma 0.366 (ss_hot) to 1.236 mV (ff_cold), 8 samples each, drift across the window up to 12.4 mV (the same run)
   * - S7
     - the trim's r read 0.4 to 1.45% above the small-signal ratio at the same code, so the
       search leaned to the lower code: the 0.1 V tone, against a G that rises with level
     - moderate
     - the tone at 10 mV, the DC steps at 0.1 V (doc/design.md, Trim procedure)
     - tests/test_trim_measure.py (a level-dependent Gm-C model fitted to ff: 1.43% high with
       the old tone, 0.13% with the new); trim at five corners on the drawn filter
     - met: at most 0.18% (ff, code 9) against the 0.3% asked, from runs of the trim's decks
       at the trimmed codes on 8ae647c; CI figures in the README
   * - R40
     - 1 pF a side stood in for chop_out and lpf; with them, pm_dm read 57.4 deg at ff_hot
     - moderate
     - Rz 16 k (was 5.3 k)
     - stb with chop_out and lpf, five corners
     - met (README)

Operating points
----------------

Every AC and noise bench takes its small-signal point from ngspice's operating point. Where
Newton, gmin stepping and source stepping all fail, ngspice falls back to a transient operating
point, by default 10 us long. We read the run logs of 2026-12-23: noise and step at the five
corners on the drawn core and the second-phase filter (the first CI attempt on commit ddaa1d8,
stopped before its end), stb at the five corners with the three layouts, lpf_h0, lpf_noise and
stb_lpf at the five corners on the second-phase filter (``signoff sim``), and dc_gain at tt and
ss_cold. Only noise at ss_cold fell back. On the first filter noise fell back at ff_cold too.

We compared that fallback point with the state at the end of a 600 us transient of the same deck
(``tran 1u 600u 599u``, every node written, compared node by node):

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - noise at ss_cold
     - largest difference, analog nodes
     - chain figures
   * - 10 us transient operating point (ngspice's default)
     - 2.47 V: the common-mode sense tails (ts1, ts2) of every gm_cell near 2.7 V, above vdd
     - vn_nv 19.098, vn_chain_nv 19.775
   * - 400 us transient operating point, clocks held static
     - 0.03 mV (tune_amp's vm); only the off stacks of the chopper logic (fax, a1x, b1y) differ,
       by up to 0.2 V, because the clock toggles their inputs in the 600 us transient
     - vn_nv 19.094, vn_chain_nv 20.303

So the default fallback point was not a settled state, and it moved the filter's noise figure.
The noise and dc_gain decks now hold the clocks static from the start (with chop_en = 0 no device
changes state) and set ``optran 1 1 1 1u 400u 0``: Newton and the steppings run first as before,
and where they fail the transient operating point runs 400 us, which equals the settled state
above. No nodesets are used. The remaining AC benches converged without the fallback at every
corner in these runs; the CI run's notes say where signoff saw a fallback.

The transient benches (step, offset, ripple, power-up, clock-stop) need a settled state only
where they read it. At ss_cold the chain's DC operating point fails in every deck that starts
with the clocks running: gmin stepping stalls near gmin = 3e-8 S (run log of offset, mismatch
sample 1, ``op`` alone with ngspice's debug output), and source stepping fails too, so the run
starts from ngspice's 10 us transient operating point. The offset deck therefore reads from 20
to 45 us, after the amplifier has settled (S5), and the ripple post takes the filter's settling
out of its figure (S6). With KLU, mismatch sample 7 found no operating point at ff_cold
(singular matrix) and, with rshunt added, its transient operating point at ss_cold ran for over
20 minutes; the offset and ripple decks use Sparse with rshunt = 1e12, which converged for
sample 7 at both corners in under 3 minutes (the run of offset and ripple at five corners with
``signoff sim`` on 2026-12-23: all 60 offset and 40 ripple samples gave a figure).

Crossings
---------

The five sign-off corners leave out some crossings of the specification's ranges. We ran each
block's shortest bench once at each of them with ``make crossings`` (benches/crossings.toml, not
read by CI), on the second-phase filter, with the drawn blocks as their schematics plus
estimated wire loads, on 2026-12-23. Every block worked at every crossing and every figure that
a row holds stayed inside its limit, so no case was added as a row and none went on the pending
list.

.. list-table::
   :header-rows: 1
   :widths: 16 10 10 10 10 10 12 22

   * - crossing
     - chop_in Ron (ohm)
     - ota_ol gain (dB)
     - stb pm_dm / pm_cm (deg)
     - dc_gain (V/V)
     - lpf_ac fc at N = 16 (kHz), Q
     - trim error (%), code
     - trim range fc(0) / fc(31) (kHz)
   * - tt, 1.8 V, 27 C
     - 13.8
     - 101.0
     - 79.6 / 74.3
     - 24.803
     - 11.16, 0.707
     - 7.17, 12
     - 5.72 / 16.18
   * - ss, 1.62 V, -40 C, res and cap typical
     - 58.2
     - 102.3
     - 79.8 / 74.5
     - 24.684
     - 11.39, 0.711
     - 4.87, 13
     - 5.64 / 15.94
   * - ff, 1.62 V, 105 C, res and cap low
     - 17.3
     - 92.1
     - 76.2 / 71.4
     - 24.736
     - 13.75, 0.718
     - 4.91, 6
     - 7.39 / 20.89
   * - ss, 1.62 V, -40 C, res and cap low
     - 58.2
     - 102.1
     - 75.8 / 71.9
     - 24.589
     - 15.19, 0.730
     - 7.20, 5
     - 7.58 / 21.18
   * - ss, 1.98 V, -40 C, res and cap low
     - 11.0
     - 105.6
     - 75.4 / 71.3
     - 24.720
     - 16.12, 0.732
     - 7.90, 4
     - 7.98 / 22.11
   * - ff, 1.62 V, 105 C, res and cap high
     - 17.3
     - 92.1
     - 83.5 / 75.9
     - 24.859
     - 7.97, 0.689
     - 5.29, 22
     - 4.27 / 12.23
   * - ff, 1.98 V, 105 C, res and cap high
     - 9.8
     - 98.1
     - 83.7 / 76.3
     - 24.881
     - 8.27, 0.691
     - 6.85, 20
     - 4.50 / 12.76

After R19 (the PTAT iv generator) the trim was run again at the six crossings on 2026-12-24
(``signoff sim benches/crossings.toml trim``): cutoff error 0.28 to 3.61%, 5 measurements each,
fc(0) at most 6.95 kHz and fc(31) at least 14.66 kHz. The trim rows of the table above are from
the run before it.

Limits these figures are read against: ota_gain >= 86 dB, pm_dm and pm_cm >= 60 deg, the gain
24.5 +- 3%, cutoff error <= 10% in at most six measurements, and a trim range that brackets
10 kHz (fc(0) <= 9 kHz, fc(31) >= 11 kHz). The passive crossings move the untrimmed corner
from 8.0 to 16.1 kHz and Q from 0.689 to 0.732; the trim takes both ends in. The bias DAC ran
at every crossing (bench dac): its currents follow the PTAT reference and the process, and it
stayed monotonic.

Clock stopped
-------------

``make clockstop`` (bench clockstop, on the drawn core and the second-phase filter, 2026-12-23)
applies a 5 mV bridge signal at 5 us, holds clk and clkb in one static state from 250 to 300 us
and restarts them. The reference is the output's mean over the ten periods before the stop; the
settling time is counted from the restart until the one-period mean stays within 1% of it.

.. list-table::
   :header-rows: 1
   :widths: 14 16 14 18 14 12 12

   * - corner
     - state held
     - before (mV)
     - output during the stop (mV)
     - largest change (%)
     - settled after (us)
     - 200 us later (%)
   * - tt
     - clk low, clkb high
     - 122.86
     - 122.85 to 123.94
     - 0.88
     - 0
     - 0.00
   * - tt
     - clk high, clkb low
     - 122.86
     - 122.84 to 123.93
     - 0.87
     - 0
     - 0.00
   * - tt
     - both low
     - 122.86
     - 122.85 to 123.21
     - 0.29
     - 0
     - 0.00
   * - tt
     - both high
     - 122.86
     - 122.85 to 123.94
     - 0.88
     - 0
     - 0.00
   * - ss_cold
     - clk low, clkb high
     - 110.42
     - 110.43 to 111.20
     - 0.71
     - 0
     - +0.01
   * - ss_cold
     - clk high, clkb low
     - 110.42
     - 110.42 to 111.18
     - 0.69
     - 0
     - +0.02
   * - ss_cold
     - both low
     - 110.42
     - 106.93 to 110.43
     - 3.16
     - 39
     - +0.01
   * - ss_cold
     - both high
     - 110.42
     - 110.43 to 111.20
     - 0.71
     - 0
     - +0.01

No state leaves the chain stuck. With one clock high the chain holds one phase, and on these
nominal runs the output moves by less than 1%. These runs carry no mismatch: a stopped clock also
leaves the amplifier's own offset unchopped at the output, about 26 times the OTA's input offset
(1.25 mV sigma on 40 samples), which they do not show. With both clocks low the phase logic
turns both phases off, the amplifier's inputs float for 50 us, and at ss_cold the output falls
3.2% before the restart and is back within 1% 39 us after it.

The drawn filter
----------------

The runs below are ``signoff sim`` on 809313b, where every chain bench takes lpf's merged
extraction (layout/lpf.tcl, ``make extracted``) with bias_dac as a schematic. The schematic
figures beside them are the same decks on lpf's schematic (gm_cell and tune_amp from cells/,
without wire estimates), run the same day.

Loops. stb_lpf breaks the loops on the schematic cells, because a loop cannot be broken inside
the flat extraction. benches/lpf_loops.sp (``make lpf_loops``) steps each loop from lpf-level nets
only: a 5 mV differential step at the input for the biquad, a common-mode current step into both
sides of node 1, the output or the master's outputs (read at cm1, cm2, cmm, whose response is
T/(1+T) of the loop that stb_lpf breaks), a differential 4 nA step of the master's reference
current for the tuning loop (read at vtune), and a 5 mV step of vcm for the level loop (read at
vm). At tt on the schematic the deck's overshoot and settling equal the step response of
T/(1+T) computed from stb_lpf's loop gain within 0.1 point for cm2, cmm, tune and level (cm1 read
9.9% against 7.1%, not traced), and halving or reversing each step moved the overshoot by at most
1.3% of itself.

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - loop
     - overshoot, schematic: ff_hot / ss_cold (%)
     - overshoot, drawn: ff_hot / ss_cold (%)
     - second-order estimate, drawn: ff_hot / ss_cold (deg)
     - stb_lpf margin, schematic: ff_hot / ss_cold (deg)
   * - biquad (ideal Q = 0.707: 4.32%)
     - 4.36 / 3.85
     - 4.54 / 4.01 (Q 0.713 / 0.699)
     - 65.2 / 66.0
     - (no loop gain)
   * - node 1 common mode (cm1)
     - 12.23 / 7.45
     - 13.19 / 8.10
     - 55.1 / 60.8
     - 64.5 / 69.4
   * - output common mode (cm2)
     - 13.69 / 6.21
     - 14.39 / 6.82
     - 53.8 / 62.3
     - 69.5 / 79.6
   * - master common mode (cmm)
     - 8.83 / 5.23
     - 8.94 / 5.17
     - 59.8 / 64.4
     - 62.6 / 69.3
   * - tuning (vtune)
     - 0.00 / 0.95
     - 0.00 / 2.42
     - at least 76.3 / 68.3
     - 85.3 / 70.6
   * - level (vm)
     - 0.00 / 0.00
     - 0.00 / 0.00
     - at least 76.3 / at least 76.3
     - 77.8 / 79.5

The common-mode responses are a slow tail rather than a ring (the dip after the peak is under
0.12% everywhere), so the second-order relation reads their margins 3 to 16 deg below stb_lpf's
on the schematic, and it is no margin figure for them. What the table shows is that the drawn
filter's overshoots are within one point of the schematic's in every loop, so its margins are
close to stb_lpf's but not measured. The tuning loop, which is close to second order (its
estimate on the schematic at ss_cold, 71.0 deg, agrees with stb_lpf's 70.6), moves most:
2.42% at ss_cold against 0.95%, about 68 deg.

Block runs on the drawn filter (lpf with bias_dac):

.. list-table::
   :header-rows: 1
   :widths: 28 36 36

   * - run
     - drawn
     - schematic
   * - lpf_overload at five corners (R2, against 0.4%)
     - 1.65% (ff_cold), 1.18 (tt), 0.21 (ss_hot), 0.21 (ff_hot), -0.47 (ss_cold): still unmet, on
       signoff/pending
     - 1.35% (ff_cold), 0.98 (tt), -1.05 (ss_cold)
   * - lpf_h0 (R7), worst error of H(0) at N = 0, 16, 31
     - 0.265% at ss_hot, 0.081% at ff_cold
     - 0.276% at ss_hot
   * - lpf_noise (R8), referred to the bridge
     - 7.06 nV/rtHz at tt, 7.90 at ss_hot
     - 6.90 at tt, 7.72 at ss_hot

The chain's output offset
-------------------------

The offset row holds the chopped amplifier alone, read at the filter's input. The filter after
it is not chopped, so the chain's output also carries the filter cells' own offset.
benches/out_offset.sp (``make out_offset``) runs the chopped chain on the drawn core and filter
for 300 us, code 16, bridge balanced, duty 50%, and prints the output's mean over 200 to 300 us
referred to the bridge (divided by 24.5), and its split at the filter's input (amp_uv, the
offset row's node pair, and lpf_uv, the rest). It ran with the offset row's 12 mismatch samples
at tt, ss_hot and ss_cold (``signoff sim --samples 12`` on the circuit of 8ae647c, which the
later commits did not change; sample k has seed k and the same draws at every corner). Without
mismatch the output reads -0.105 uV at tt, and 200 us is settled (the two halves of the window
differ by 7e-5 uV; with mismatch by at most 0.34 uV, at ss_cold).

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 28 28

   * - corner
     - mean (uV)
     - sigma (uV)
     - mean - 3 sigma to mean + 3 sigma (uV)
     - filter's share of the variance; amplifier's sigma
   * - tt
     - -25.3
     - 31.2
     - -119.0 to +68.3
     - 99.4%; 1.26 uV
   * - ss_hot
     - -32.5
     - 39.9
     - -152.0 to +87.1
     - 101.6% (covariance -1.7%); 1.14 uV
   * - ss_cold
     - -22.0
     - 27.9
     - -105.8 to +61.8
     - 98.3%; 0.69 uV

The same sample moves by -10.4 uV on average from ss_cold to ss_hot (sigma 17.2 uV), the
largest by -43.7 uV (sample 5, -0.30 uV/K over 145 K). The mean is about 2.8 standard errors
from zero at tt, with no mismatch the offset is -0.1 uV, and the filter alone over its own 12
draws reads a mean of -34.6 uV: mismatch gives the filter a one-sided offset, not traced. The
split is taken inside the chain's deck, because signoff's seed gives the filter other draws in
a deck of the filter alone (the devices are drawn in instance order), so lpf_uv includes any
DC that the filter makes from the chopper ripple at its input as well as its static offset.
The term that sets it is G1's and G3's own offset current over G (doc/design.md, lpf and
gm_cell).

THD on transistors and on the model
-----------------------------------

benches/thd_chain.sp (``make thd_chain``) drives the chopped chain on the drawn core and filter
with the model bench's tone: 2.5 kHz, 16 mV peak to peak from the bridge, code 16, 950 us, the
last two periods analysed by the model bench's own routine (benches/thd_post.py). It ran at the
five corners with ``signoff sim`` on the circuit of 03676ef, which the later commits did not
change. The model's figures are its thd row: before, with G2 and G4 linear (CI run of 9af746c),
and after, with G2's and G4's laws and the cells' gate charge (doc/design.md, model), from
``signoff sim`` on 976a5b5's model (the CI run named in the README repeats them).

.. list-table::
   :header-rows: 1
   :widths: 14 26 20 20 20

   * - corner
     - transistors: THD / HD2 / HD3 (dBc)
     - model before (dBc)
     - model after (dBc)
     - after minus transistors (dB)
   * - tt
     - -63.91 / -80.40 / -78.70
     - -67.26
     - -64.65
     - -0.74
   * - ss_hot
     - -58.56 / -77.36 / -59.14
     - -59.33
     - -58.73
     - -0.17
   * - ss_cold
     - -55.57 / -86.32 / -56.08
     - -61.02
     - -55.35
     - +0.22
   * - ff_hot
     - -61.31 / -67.85 / -66.43
     - -62.23
     - -61.08
     - +0.23
   * - ff_cold
     - -59.65 / -81.37 / -61.68
     - -62.75
     - -59.71
     - -0.06

Before, the model was up to 5.5 dB optimistic (ss_cold). Runs on scratch configurations
outside the project (``signoff sim`` of lpf alone and of the unchopped chain with the same tone,
and of G2 alone) found why. The filter sets the THD: lpf alone with a clean
196 mV tone reads -55.96 dBc at ss_cold and -59.69 at ff_cold, the unchopped chain -55.76 and
-59.44. G2 and G4 carry the output's full swing, and with their laws alone (quintic) ss_cold and
ff_cold stayed 1.1 and 1.6 dB apart. The rest was a third-order term that grows with frequency:
the input pairs' gate charge (G2 alone: 0.705 pF, its third-harmonic current -84 dBc at 2.5 kHz
and -78 at 5 kHz at ss_cold), which matters because G2's and G4's distortion currents largely
cancel on C2. At tt the transistors' THD is set by HD5 and HD7 (-64.8 and -73.7 dBc, HD3
-78.7), which a seventh-order term in each law now carries; at ss_cold HD3 sets it. Two things
remain: at ff_hot the agreement is two errors that offset (the chain's HD2 of -67.8 dBc comes
from the chopping, the unchopped chain reading -85.3, and the model's filter alone reads HD3 1.4
dB high), and at tt the model lacks HD2 and HD9 (about -80 dBc each). Neither is traced.

The model, the logic and the planted faults
-------------------------------------------

``signoff sim signoff/bridge_afe.toml model`` at the five corners (2026-12-24; tt and ff_hot with
the fit bound of 1e-3 and ss_cold with the 400 us operating point of doc/failures.md, ss_hot and
ff_cold before those two changes, which touch neither corner's figures) gave gain_err_pct 0.033
(tt), 0.336 (ss_hot), 0.348 (ss_cold), 0.163 (ff_hot) and 0.342 (ff_cold) against 1.5, and a THD
on the model of -66.4 dBc at tt and -51.0 at ss_hot, the worst (stretch row, -50); the CI run of
a0ba027 gave the same figures at every corner. What these figures test, and what they do not:

- The transistor reference is the chopped chain's mean output over 40 to 60 us at +-5 mV, from
  an unchopped operating point. At the cold corners it reads about 0.4% above the step bench's
  settled gain (ss_cold 24.627 against 24.520), so part of the error is the reference's own.
- The model's settling loss s is read at chop_out in that same transient, so model_gain tests
  the filter's table, G1's law and their composition with the amplifier, not an independent
  prediction of s.
- The model carries no mismatch: its ripple is the corner's systematic offset filtered (about 0),
  while the chain's comes mostly from chopper spikes.

Linearity and long noise on the model, ``make multisine longnoise`` on 2026-12-24 at tt (the
parameters from the model bench's run in the same make call, the noise record from the noise
bench's run in it):

- multisine (after "Optimizing Analog Filter Designs for Minimum Nonlinear Distortions Using
  Multisine Excitations", its section on the best linear approximation): four random-phase odd
  multisines on a 50 Hz grid, 53 excited lines from 150 Hz to 7.95 kHz with one odd line in three
  left out for detection, 8.0 mV peak (80% of full scale), code 16, chopped. The best linear
  approximation's gain at 250 Hz is 24.579 V/V (the model's own small-signal gain within
  0.006%), and its fitted corner 11,183 Hz against the parameter table's 11,163 Hz (+0.18%; at a
  tenth of the drive -0.001%, so the shift is G1's law, not the 50 ns step). Odd distortion per
  line, relative to the excited lines: -84.5 dB (100 Hz to 1 kHz), -73.3 dB (1 to 3 kHz), -67.2
  dB (3 to 8 kHz); even -135 to -122 dB. The model is noiseless: its periods agree to the
  record's resolution (-274.5 dB), which bounds the noise figure and measures nothing.
- long noise: 205 ms (4.1 million steps, seed 20261224) of the chopped amplifier's input noise,
  white at the noise bench's chopped estimate (the .noise PSD demodulated at the odd harmonics of
  200 kHz, 20.802 nV/rtHz), through the model: the output PSD at 1 kHz referred to the input
  reads 20.258 nV/rtHz, -2.62% from the estimate, inside the 10% bound. The input record itself
  reads 20.266 over the same band (one sigma of such an estimate is about 2.9%), so the model
  passes it within 0.04%. The model has no filter noise, so this checks the model's transfer of
  the amplifier's chopped noise, not the chain's whole noise.

afe_ctrl's bench runs around the model (doc/design.md, afe_ctrl): ``signoff sim
signoff/bridge_afe.toml logic`` printed failures = 0 and reset_unknowns = 0; ``... flow``
printed violations = 0, setup slack 2497.5 ns (slow Liberty, 5% derate) and hold slack 0.16 ns
(fast Liberty, 5% derate). In the step and power-up benches afe_ctrl runs in Icarus through
d_cosim and drives the trim word and chop_en (doc/design.md, afe_ctrl in the chain). In the CI
run of 6f4a315 the step bench's word after its load read 15 at every corner and the power-up
bench's 63 (code 31, chop_en 1), cfg_load to the trim pin 2.19 periods, and the pin moved 2.5
to 2.7 ns after a rising clk. The step's gain at the five corners was that of the
source-driven bench (24.523 to 24.578), and its settling time the same but at ss_cold, 48.381
against 48.434 us.

Planted faults, each a patch in tests/faults that signoff applies to a copy:

.. list-table::
   :header-rows: 1
   :widths: 22 40 38

   * - fault
     - slip
     - run without CI, on a copy with the patch
   * - bias_dac_ota_units (circuit 1)
     - bias_dac's ibias_ota mirror written with 5 units instead of 50: ota_fc runs on 1 uA
       instead of 10 uA. bias_dac stays a schematic, and the chain benches and the model's
       amplifier runs take ibias_ota from it (stb and ota_ol do not: they bias the OTA from an
       ideal PTAT sink)
     - signoff sim on a copy of 522b1f5 with the patch: noise at tt, vn_nv 30.006 nV/rtHz, at ss_hot 34.84, against 30 (row noise; 20.80 and 25.07
       without it). model at tt: the settling loss s 10.60% against 0.83%, the chopped DC gain
       22.07 (chain) and 22.15 (model) against 24.58, so the model's figures move with it.
       Replaces lpf_g3_two_wide, which the step bench caught at five corners (about 2,100 s of
       CI) and which patches lpf, a block that the next phase draws (design review R23, R28)
   * - tune_amp_no_cc (circuit 2)
     - tune_amp's integrating capacitor left out of the netlist
     - stb_lpf at ss_cold: pm_tune 53.3 deg against 60 (row pm_lpf; CI run of 9af746c, stb_lpf
       on the schematic cells without wire estimates); half the capacitor gave 60.2 and was not
       used
   * - logic_one_flop_sync
     - afe_ctrl's synchroniser cut to one flop
     - logic bench: 10,198 failures (row logic_bench)
