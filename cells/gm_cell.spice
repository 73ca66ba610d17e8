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
* Mirrors use one finger width per type (PMOS W=1 L=4, NMOS W=2 L=4) so that ratios are counts:
* the kit's narrow-width Vt shift otherwise moves a 1:16 ratio by a factor of 3.
* Current at tt, N = 16: 11 x I(N) ~ 7.0 uA (tails 8, pin 1, reference 0.5, sense 1, cascode 0.5)
* plus the follower's ~0.5 uA: 7.55 uA in all.
.subckt gm_cell vdd vss vip vin vop von vcm vtune ibias cmc cmo

* --- bias: I(N) enters through the pin diode; I(N)/2 into the NMOS reference ---------------------
* pin diode, 2 unit devices (m: a bias reference, its mismatch only scales the cell) (long L: mirror accuracy, low noise into the tails)
XMPB  ibias ibias vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2
* one unit finger: I(N)/2 into the NMOS reference
XMPN  nb    ibias vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* NMOS reference diode at I(N)/2, unit finger W=2 L=4 (moderate inversion, Vdsat ~ 0.1 V)
XMNB  nb    nb    vss  vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* --- input pair and degeneration -----------------------------------------------------------
* vip's device drives von (vop - von = +A (vip - vin)). Self-cascoded NMOS-lvt pair (one gate,
* two stacked channels): the upper 80/3 shields the lower 15/6 and lifts G/go from 39 dB (a
* single 30/2) to about 60 dB: the lower 10/6 (W/L ratio 16 to the upper) runs nearer
* saturation (30/6 gave 54 dB; 1 - go/G is H(0)'s error). Each side's two channels share one
* p-well over deep n-well tied to its source (s1, s2): no body effect, so the upper channel's
* threshold does not rise with the input common mode and squeeze the lower one (that moved G by
* a further 0.05 %/mV at ss_cold), and the sources sit about 0.1 V higher for the tails.
* Weak inversion (gm/Id ~ 25) keeps 2/gm under 10% of the degeneration; 300 um^2 of gate per
* side for Vt matching.
XM1   von   vip   x1   s1  sky130_fd_pr__nfet_01v8_lvt w=80 l=3 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.7
XM1B  x1    vip   s1   s1  sky130_fd_pr__nfet_01v8_lvt w=10 l=6 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM2   vop   vin   x2   s2  sky130_fd_pr__nfet_01v8_lvt w=80 l=3 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.7
XM2B  x2    vin   s2   s2  sky130_fd_pr__nfet_01v8_lvt w=10 l=6 ad=2.9 as=2.9 pd=20.58 ps=20.58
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
* instance bins by total W and moves the ratio by 15%); Vdsat ~ 0.1 V at the
* 0.13 V floor of ss_cold; separate instances (their mismatch is most of the cell's offset)
XMT1a s1    nb    vss  vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT1b s1    nb    vss  vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT1c s1    nb    vss  vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT1d s1    nb    vss  vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT1e s1    nb    vss  vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT1f s1    nb    vss  vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT1g s1    nb    vss  vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT1h s1    nb    vss  vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT2a s2    nb    vss  vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT2b s2    nb    vss  vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT2c s2    nb    vss  vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT2d s2    nb    vss  vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT2e s2    nb    vss  vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT2f s2    nb    vss  vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT2g s2    nb    vss  vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT2h s2    nb    vss  vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* --- PMOS cascoded loads (output resistance for G/go >= 50 dB) ---------------------------------
* loads, gate cmc: 8 separate unit devices each on the sense diode (1 finger at I(N)/2), Vov ~ 0.2 V
XML1a dl1   cmc   vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XML1b dl1   cmc   vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XML1c dl1   cmc   vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XML1d dl1   cmc   vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XML1e dl1   cmc   vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XML1f dl1   cmc   vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XML1g dl1   cmc   vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XML1h dl1   cmc   vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XML2a dl2   cmc   vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XML2b dl2   cmc   vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XML2c dl2   cmc   vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XML2d dl2   cmc   vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XML2e dl2   cmc   vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XML2f dl2   cmc   vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XML2g dl2   cmc   vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XML2h dl2   cmc   vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* cascodes: 16/2 in their own n-wells (body = source: no 0.2 V body-effect rise of Vsg, which
* left them 0.15 V at ss_hot, N = 31); W/L 8 for a low Vdsat (8/4 starved them: H(0) -0.4%);
* 32 um^2 of gate: 16/4 or 32/4 put a 7-13 MHz pole at dl1 inside the CM loops (50 deg)
XMC1  vop   vbc   dl1  dl1 sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
XMC2  von   vbc   dl2  dl2 sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
* cascode gate bias: a PMOS-lvt diode of two stacked 1/10 channels (1/20 in all, 10x the loads'
* current density) at I(N)/2: Vsg grows with the loads' overdrive, so the loads keep Vsd ~ 0.3 V
* (ff_cold) to 0.55 V (ss_hot) and the cascodes 0.26 to 0.7 V over corners and codes
* (the narrow 0.42/20 diode of the first cut gave the cascodes 0.15 V at ss_hot, N = 31)
XMBC  bm    vbc   vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBC2 vbc   vbc   bm   vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBCN vbc   nb    vss  vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* --- output common-mode sense: two NMOS-lvt pairs (vop, vcm) and (von, vcm) --------------------
* the vcm devices feed the diode cmo; a rise of the output CM takes current from cmo, its Vsg
* falls and the loads (gate cmc = cmo in the holding cell) give less current. DM cancels in
* the sum of the two pairs (odd transfer); tails I(N)/2 each; NMOS-lvt for the 0.81 V input CM.
XS1   sa    vop   ts1  vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS2   cmo   vcm   ts1  vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS3   sa    von   ts2  vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS4   cmo   vcm   ts2  vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XST1  ts1   nb    vss  vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XST2  ts2   nb    vss  vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* sense diodes: cmo carries I(N)/2 at balance, 1/8 of a load (same unit finger)
XMDB  cmo   cmo   vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDA  sa    sa    vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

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
