* gm_cell: triode-degenerated transconductor for the Gm-C biquad (four slaves and the master)
*
* i(vop) = +G (vip - vin) delivered into vop, the same drawn from von; G ~ 1/(Rtri + 2/gm1).
* NMOS-lvt input pair with split tails, source degeneration by one symmetric NMOS-lvt triode
* device whose gate drive is referenced to the pair's own source common mode (a PMOS follower
* from the midpoint of a poly divider across the sources; vtune sets the follower's current);
* PMOS cascoded loads whose gates are cmc; a two-pair output common-mode sense whose output
* (its diode node) is the port cmo.
*
* Ports: vdd vss vip vin vop von vcm vtune ibias cmc cmo
*   ibias : bias_dac sinks I(N) from this pin (diode-connected PMOS here). Tails 4 x I(N) a side.
*   vtune : gate of the PMOS source of the follower current (tune_amp's output, common to the
*           five cells); lower vtune gives larger G.
*   cmc   : gate of the PMOS loads (input); the load currents follow cmc.
*   cmo   : output of this cell's own CM sense (a diode-connected PMOS). A cell that holds a node
*           ties cmo to cmc; a cell that only follows the node's sensing cell ties its cmc to the
*           sensing cell's and leaves its cmo on a private net. Port added to the plan's list:
*           one CM sense per node (review R3) needs the sense output separable from the load gates.
*
* Input pair type: at ss_cold (vdd 1.62 V, input CM 0.81 V) a PMOS-lvt source follower sits at
* vg + 0.67 V, above vdd at the +225 mV peak; the NMOS-lvt pair (body = source) sits about
* 0.6 V under its gate at N = 31 (sources ~ 0.2 V at ss_cold), so the tails' headroom at the
* -225 mV peak is the linear range's limit there (see the HD3 line).
* Mirrors use one finger size per type (PMOS-lvt W=3 L=12, NMOS W=8 L=16) so that ratios are
* counts: the kit's narrow-width Vt shift otherwise moves a 1:16 ratio by a factor of 3.
* Noise (design review R8): each split tail's transconductance is about 13 G, and its noise current
* goes straight into the differential output; so do the loads'. Every tail unit, load unit and
* the mirrors they copy carry res_high_po source degeneration (80 kOhm on the NMOS units, 160 kOhm
* on the PMOS-lvt ones) and long channels, which cut their gm, and with it their flicker and
* thermal current, by about 1 + gm*Rs; the pair's lower channel is 20/12 for its own flicker.
* Single cell at tt, G = 3.56 uS: 231 nV/rtHz at 1 kHz (noise excess 11.4 over 4kT/G, from 183
* before), 189 at 10 kHz, G/go 57 dB. The loads' degeneration is held to 160 kOhm: at 320 kOhm
* the output CM loop's second pole (the loads' gm from cmc over the output load) fell to about
* 150 kHz, and the drop left the cascodes no room at ss_hot, N = 31; the loads' noise is a small
* share either way.
* Current at tt, N = 16: 11 x I(N) ~ 7.0 uA (tails 8, pin 1, reference 0.5, sense 1, cascode 0.5)
* plus the follower's ~0.5 uA: about 7.5 uA in all.
.subckt gm_cell vdd vss vip vin vop von vcm vtune ibias cmc cmo

* --- bias: I(N) enters through the pin diode; I(N)/2 into the NMOS reference ---------------------
* pin diode, 2 unit devices (m: a bias reference, its mismatch only scales the cell); the PMOS
* unit 3/12: 36 um^2 for mirror accuracy and little flicker copied into the NMOS reference;
* not degenerated: a 2:1 copy of the pin, whose noise reaches the tails only as common mode
XMPB  ibias ibias vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=12 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=2
* one unit: I(N)/2 into the NMOS reference (its noise is common to both tails: CM, not DM)
XMPN  nb    ibias vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=12 ad=0.87 as=0.87 pd=6.58 ps=6.58
* NMOS reference diode at I(N)/2: the tail unit (8/16 on 80 kOhm) so that the tails copy it by
* count, degeneration included
XRNB  nnb   vss   vss sky130_fd_pr__res_high_po w=0.35 l=86
XMNB  nb    nb    nnb  vss sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58

* --- input pair and degeneration -----------------------------------------------------------
* vip's device drives von (vop - von = +A (vip - vin)). Self-cascoded NMOS-lvt pair (one gate,
* two stacked channels): the upper 80/3 shields the lower one and lifts G/go from 39 dB (a
* single 30/2) to about 58 dB: the lower 20/12 (W/L ratio 16 to the upper) runs nearer
* saturation (30/6 gave 54 dB; 1 - go/G is H(0)'s error); 240 um^2 rather than the first cut's
* 10/6 for the pair's own flicker. Each side's two channels share one
* p-well over deep n-well tied to its source (s1, s2): no body effect, so the upper channel's
* threshold does not rise with the input common mode and squeeze the lower one (that moved G by
* a further 0.05 %/mV at ss_cold), and the sources sit about 0.1 V higher for the tails.
* Weak inversion (gm/Id ~ 25) keeps 2/gm under 10% of the degeneration; 300 um^2 of gate per
* side (480 um^2 with the 20/12) for Vt matching.
XM1   von   vip   x1   s1  sky130_fd_pr__nfet_01v8_lvt w=80 l=3 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.7
XM1B  x1    vip   s1   s1  sky130_fd_pr__nfet_01v8_lvt w=20 l=12 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM2   vop   vin   x2   s2  sky130_fd_pr__nfet_01v8_lvt w=80 l=3 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.7
XM2B  x2    vin   s2   s2  sky130_fd_pr__nfet_01v8_lvt w=20 l=12 ad=5.8 as=5.8 pd=40.58 ps=40.58
* symmetric triode degeneration, about 280 kOhm at N = 16: long and narrow so that the gate
* drive spans the G range with the channel strongly inverted. It sits in a p-well of its own over
* deep n-well whose body is sm, the sources' common mode: its threshold does not move with the
* input common mode (no body effect), and the local body bias is symmetric about the channel.
XMR   s1    vg    s2   sm  sky130_fd_pr__nfet_01v8_lvt w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
* sources' common-mode sense: two matched res_high_po halves from s1 and s2 to sm, about 0.93 MOhm
* each; being linear, sm is the true average of s1 and s2 under a large signal (a midpoint between
* two triode halves is not: it falls by vd^2/8Vov and compresses G by vd^2/8Vov^2). In parallel with
* the triode (1.9 MOhm against <= 0.84 MOhm at the lowest G, ss_hot N = 0): a linear share of the
* degeneration; the tuning range keeps its low end. No DC current at balance.
XRPa  s1    sm    vss sky130_fd_pr__res_high_po w=0.35 l=1000
XRPb  sm    s2    vss sky130_fd_pr__res_high_po w=0.35 l=1000
* gate drive referenced to the cell's own source common mode (not to ground): vg = v(sm) + Vsg,
* a PMOS-lvt source follower from sm in its own n-well (body = source: Vsg does not move with
* the common mode either). The tuning loop sets its current, so Vsg, and with it the triode
* overdrive; the input common mode then leaves G alone (the first cut's ground-referenced gate
* moved G by 0.15-0.9 %/mV of input common mode; this one by under 0.02 %/mV).
* 4/10: strong inversion (Vov ~ 0.25-0.45 V), gm/gds ~ 500 so that the source-drain swing with
* the common mode barely moves Vsg; 40 um^2 for Vt. W/L 0.4 (2/20 left the vg pole at ~0.4 MHz,
* 35 deg in the tuning loop at ss_cold): 0.1-0.6 uA over corners and codes.
XMF   vss   sm    vg   vg  sky130_fd_pr__pfet_01v8_lvt w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
* follower current from vtune (the tuning loop's PMOS mirror gate, shared by the five cells):
* vtune lower -> more current -> larger Vsg -> lower triode resistance -> larger G.
* L = 8 for output resistance (vg moves with the common mode), 128 um^2 for current matching;
* 16/8 keeps the 5:1 ratio of source to follower W/L, so vtune stays at 0.93-1.63 V.
XMI   vg    vtune vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
* split tails, 4 x I(N) each: 8 separate unit devices on the I(N)/2 reference (nf on one
* instance bins by total W and moves the ratio by 15%); separate instances (their mismatch is
* most of the cell's offset). Each unit 8/16 (128 um^2: flicker and matching) over its own
* 80 kOhm res_high_po (w 0.35, l 86; 26 mV at tt, N = 16): gm*Rs ~ 1 at I(N)/2, so the unit's
* noise current into the output falls by about 4x in power against the first cut's bare 2/4.
* At ss_hot, N = 31 the tails keep Vds 0.185 V against Vdsat 0.127 V; 160 kOhm starved them.
XRT1a nt1a vss   vss sky130_fd_pr__res_high_po w=0.35 l=86
XMT1a s1   nb    nt1a vss sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRT1b nt1b vss   vss sky130_fd_pr__res_high_po w=0.35 l=86
XMT1b s1   nb    nt1b vss sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRT1c nt1c vss   vss sky130_fd_pr__res_high_po w=0.35 l=86
XMT1c s1   nb    nt1c vss sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRT1d nt1d vss   vss sky130_fd_pr__res_high_po w=0.35 l=86
XMT1d s1   nb    nt1d vss sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRT1e nt1e vss   vss sky130_fd_pr__res_high_po w=0.35 l=86
XMT1e s1   nb    nt1e vss sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRT1f nt1f vss   vss sky130_fd_pr__res_high_po w=0.35 l=86
XMT1f s1   nb    nt1f vss sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRT1g nt1g vss   vss sky130_fd_pr__res_high_po w=0.35 l=86
XMT1g s1   nb    nt1g vss sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRT1h nt1h vss   vss sky130_fd_pr__res_high_po w=0.35 l=86
XMT1h s1   nb    nt1h vss sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRT2a nt2a vss   vss sky130_fd_pr__res_high_po w=0.35 l=86
XMT2a s2   nb    nt2a vss sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRT2b nt2b vss   vss sky130_fd_pr__res_high_po w=0.35 l=86
XMT2b s2   nb    nt2b vss sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRT2c nt2c vss   vss sky130_fd_pr__res_high_po w=0.35 l=86
XMT2c s2   nb    nt2c vss sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRT2d nt2d vss   vss sky130_fd_pr__res_high_po w=0.35 l=86
XMT2d s2   nb    nt2d vss sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRT2e nt2e vss   vss sky130_fd_pr__res_high_po w=0.35 l=86
XMT2e s2   nb    nt2e vss sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRT2f nt2f vss   vss sky130_fd_pr__res_high_po w=0.35 l=86
XMT2f s2   nb    nt2f vss sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRT2g nt2g vss   vss sky130_fd_pr__res_high_po w=0.35 l=86
XMT2g s2   nb    nt2g vss sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRT2h nt2h vss   vss sky130_fd_pr__res_high_po w=0.35 l=86
XMT2h s2   nb    nt2h vss sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58

* --- PMOS cascoded loads (output resistance for G/go >= 50 dB) ---------------------------------
* loads, gate cmc: 8 separate unit devices each on the sense diode (1 unit at I(N)/2). Each unit
* 3/12 (36 um^2 for flicker) over its own 160 kOhm res_high_po from vdd (w 0.35, l 172; about
* 50 mV at tt, N = 16): gm*Rs ~ 1, the loads' noise current into the output falls by ~2x in
* power; 320 kOhm cost the output CM loop 10 deg and the cascodes their headroom. Vsd 0.42 V
* against Vdsat 0.31 V at ss_hot, N = 31; 0.21 against 0.13 V at ff_cold, N = 0
XRL1a vdd   pl1a  vss sky130_fd_pr__res_high_po w=0.35 l=172
XML1a dl1   cmc   pl1a vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=12 ad=0.87 as=0.87 pd=6.58 ps=6.58
XRL1b vdd   pl1b  vss sky130_fd_pr__res_high_po w=0.35 l=172
XML1b dl1   cmc   pl1b vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=12 ad=0.87 as=0.87 pd=6.58 ps=6.58
XRL1c vdd   pl1c  vss sky130_fd_pr__res_high_po w=0.35 l=172
XML1c dl1   cmc   pl1c vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=12 ad=0.87 as=0.87 pd=6.58 ps=6.58
XRL1d vdd   pl1d  vss sky130_fd_pr__res_high_po w=0.35 l=172
XML1d dl1   cmc   pl1d vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=12 ad=0.87 as=0.87 pd=6.58 ps=6.58
XRL1e vdd   pl1e  vss sky130_fd_pr__res_high_po w=0.35 l=172
XML1e dl1   cmc   pl1e vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=12 ad=0.87 as=0.87 pd=6.58 ps=6.58
XRL1f vdd   pl1f  vss sky130_fd_pr__res_high_po w=0.35 l=172
XML1f dl1   cmc   pl1f vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=12 ad=0.87 as=0.87 pd=6.58 ps=6.58
XRL1g vdd   pl1g  vss sky130_fd_pr__res_high_po w=0.35 l=172
XML1g dl1   cmc   pl1g vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=12 ad=0.87 as=0.87 pd=6.58 ps=6.58
XRL1h vdd   pl1h  vss sky130_fd_pr__res_high_po w=0.35 l=172
XML1h dl1   cmc   pl1h vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=12 ad=0.87 as=0.87 pd=6.58 ps=6.58
XRL2a vdd   pl2a  vss sky130_fd_pr__res_high_po w=0.35 l=172
XML2a dl2   cmc   pl2a vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=12 ad=0.87 as=0.87 pd=6.58 ps=6.58
XRL2b vdd   pl2b  vss sky130_fd_pr__res_high_po w=0.35 l=172
XML2b dl2   cmc   pl2b vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=12 ad=0.87 as=0.87 pd=6.58 ps=6.58
XRL2c vdd   pl2c  vss sky130_fd_pr__res_high_po w=0.35 l=172
XML2c dl2   cmc   pl2c vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=12 ad=0.87 as=0.87 pd=6.58 ps=6.58
XRL2d vdd   pl2d  vss sky130_fd_pr__res_high_po w=0.35 l=172
XML2d dl2   cmc   pl2d vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=12 ad=0.87 as=0.87 pd=6.58 ps=6.58
XRL2e vdd   pl2e  vss sky130_fd_pr__res_high_po w=0.35 l=172
XML2e dl2   cmc   pl2e vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=12 ad=0.87 as=0.87 pd=6.58 ps=6.58
XRL2f vdd   pl2f  vss sky130_fd_pr__res_high_po w=0.35 l=172
XML2f dl2   cmc   pl2f vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=12 ad=0.87 as=0.87 pd=6.58 ps=6.58
XRL2g vdd   pl2g  vss sky130_fd_pr__res_high_po w=0.35 l=172
XML2g dl2   cmc   pl2g vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=12 ad=0.87 as=0.87 pd=6.58 ps=6.58
XRL2h vdd   pl2h  vss sky130_fd_pr__res_high_po w=0.35 l=172
XML2h dl2   cmc   pl2h vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=12 ad=0.87 as=0.87 pd=6.58 ps=6.58
* cascodes (0.28 V against Vdsat 0.18 V at ss_hot, N = 31): 16/2 in their own n-wells
* (body = source: no 0.2 V body-effect rise of Vsg, which left them 0.15 V at ss_hot,
* N = 31); W/L 8 for a low Vdsat (8/4 starved them: H(0) -0.4%);
* 32 um^2 of gate: 16/4 or 32/4 put a 7-13 MHz pole at dl1 inside the CM loops (50 deg)
XMC1  vop   vbc   dl1  dl1 sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
XMC2  von   vbc   dl2  dl2 sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
* cascode gate bias: a PMOS-lvt diode of two stacked 1/8 channels (1/16 in all) at I(N)/2: Vsg
* grows with the loads' overdrive, so over corners and codes the loads keep Vsd 0.21 V (ff_cold,
* N = 0) to 0.46 V and the cascodes 0.28 V (ss_hot, N = 31) to 0.77 V. 1/10 + 1/10 (sized for
* the undegenerated loads) left the cascodes 0.21 V at ss_hot, N = 31 behind the loads' drop
* (G/go 39 dB there); 1/6 + 1/6 left the loads 0.16 V at ff_cold (the narrow 0.42/20 diode of the
* first cut gave the cascodes 0.15 V). Not degenerated: the loads' drop must come out of vbc's
* distance from vdd, not be copied into it; its noise reaches the outputs only as common mode.
XMBC  bm    vbc   vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBC2 vbc   vbc   bm   vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
* its I(N)/2 sink: the tail unit on its own 80 kOhm, so that it copies the reference by count
XRBCN nbcn  vss   vss sky130_fd_pr__res_high_po w=0.35 l=86
XMBCN vbc   nb    nbcn vss sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58

* --- output common-mode sense: two NMOS-lvt pairs (vop, vcm) and (von, vcm) --------------------
* the vcm devices feed the diode cmo; a rise of the output CM takes current from cmo, its Vsg
* falls and the loads (gate cmc = cmo in the holding cell) give less current. DM cancels in
* the sum of the two pairs (odd transfer); tails I(N)/2 each; NMOS-lvt for the 0.81 V input CM.
XS1   sa    vop   ts1  vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS2   cmo   vcm   ts1  vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS3   sa    von   ts2  vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS4   cmo   vcm   ts2  vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* sense tails: the NMOS tail unit on its own 80 kOhm (copies the reference by count)
XRST1 nst1  vss   vss sky130_fd_pr__res_high_po w=0.35 l=86
XST1  ts1   nb    nst1 vss sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRST2 nst2  vss   vss sky130_fd_pr__res_high_po w=0.35 l=86
XST2  ts2   nb    nst2 vss sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
* sense diodes: cmo carries I(N)/2 at balance, 1/8 of a load: the load unit on its own 160 kOhm,
* so that the loads copy it by count, degeneration included
XRDB  vdd   pdb   vss sky130_fd_pr__res_high_po w=0.35 l=172
XMDB  cmo   cmo   pdb  vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=12 ad=0.87 as=0.87 pd=6.58 ps=6.58
XRDA  vdd   pda   vss sky130_fd_pr__res_high_po w=0.35 l=172
XMDA  sa    sa    pda  vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=12 ad=0.87 as=0.87 pd=6.58 ps=6.58

* wire load estimate
Cw_s1  s1  vss 5f
* wire load estimate
Cw_s2  s2  vss 5f
* wire load estimate
Cw_op  vop vss 10f
* wire load estimate
Cw_on  von vss 10f
* wire load estimate
Cw_cmc cmc vss 10f
.ends gm_cell
