* gm_cell: triode-degenerated transconductor for the Gm-C biquad (four slaves and the master)
*
* i(vop) = +G (vip - vin) delivered into vop, the same drawn from von; G ~ 1/(Rtri + 2/gm1).
* NMOS-lvt input pair with split tails, source degeneration by one symmetric NMOS-lvt triode
* device whose gate is vtune; PMOS cascoded loads whose gates are cmc; a two-pair output
* common-mode sense whose output (its diode node) is the port cmo.
*
* Ports: vdd vss vip vin vop von vcm vtune ibias cmc cmo
*   ibias : bias_dac sinks I(N) from this pin (diode-connected PMOS here). Tails 4 x I(N) a side.
*   cmc   : gate of the PMOS loads (input); the load currents follow cmc.
*   cmo   : output of this cell's own CM sense (a diode-connected PMOS). A cell that holds a node
*           ties cmo to cmc; a cell that only follows the node's sensing cell ties its cmc to the
*           sensing cell's and leaves its cmo on a private net. Port added to the plan's list:
*           one CM sense per node (review R3) needs the sense output separable from the load gates.
*
* Input pair type: at ss_cold (vdd 1.62 V, input CM 0.81 V) a PMOS-lvt source follower sits at
* vg + 0.67 V, above vdd at the +225 mV peak; the NMOS-lvt pair sits at vg - 0.50 V, leaving the
* tails about 0.13 V at the -225 mV peak, enough for a moderately inverted sink.
* Mirrors use one finger width per type (PMOS W=1 L=4, NMOS W=2 L=4) so that ratios are counts:
* the kit's narrow-width Vt shift otherwise moves a 1:16 ratio by a factor of 3.
* Current at tt, N = 16: 11 x I(N) ~ 7.0 uA (tails 8, pin 1, reference 0.5, sense 1, cascode 0.5).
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
* two stacked channels): the upper 80/3 shields the lower 30/6 and lifts G/go from 39 dB (a
* single 30/2) to 54 dB at no extra headroom. Weak inversion (gm/Id ~ 25) keeps 2/gm under 10%
* of the degeneration; 420 um^2 of gate per side for Vt matching.
XM1   von   vip   x1   vss sky130_fd_pr__nfet_01v8_lvt w=80 l=3 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.7
XM1B  x1    vip   s1   vss sky130_fd_pr__nfet_01v8_lvt w=30 l=6 nf=2 ad=4.35 as=8.7 pd=30.58 ps=61.16
XM2   vop   vin   x2   vss sky130_fd_pr__nfet_01v8_lvt w=80 l=3 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.7
XM2B  x2    vin   s2   vss sky130_fd_pr__nfet_01v8_lvt w=30 l=6 nf=2 ad=4.35 as=8.7 pd=30.58 ps=61.16
* symmetric triode degeneration, about 280 kOhm at N = 16 (Vov ~ 0.35 V above the sources);
* long and narrow so that vtune spans the G range with the channel strongly inverted
XMR   s1    vtune s2   vss sky130_fd_pr__nfet_01v8_lvt w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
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
* cascodes: L = 2, about 0.15 V of Vsd headroom at the 1.0 V output peak of ss_cold
XMC1  vop   vbc   dl1  vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9
XMC2  von   vbc   dl2  vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9
* cascode gate bias: narrow long PMOS diode (0.42/20) at I(N)/2 puts vbc ~ 1.0 V under vdd,
* loads at Vsd ~ 0.45 V (tt)
XMBC  vbc   vbc   vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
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
