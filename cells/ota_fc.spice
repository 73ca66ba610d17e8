.subckt ota_fc vdd vss vip vin vop von vcm ibias

* ---- bias ---------------------------------------------------------------------------------
* PMOS reference 2 fingers (10 uA): Vsd,sat ~ 0.12 V, the tail copy stays saturated at
* ss_cold; its own mismatch is common to every copy and cancels in the sink/tail ratio. Low-voltage cascode reference (MPB under MPBc, gate vbpc like the top cascodes),
* so that MPB sees the Vsd of the top sources MP3 and their ratio holds at every corner
XMPB   rp ibias vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16
* cascode of the reference: same density as MP4
XMPBc  ibias vbpc rp vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
* 60 uA into the NMOS reference (vbn): 12 unit fingers, cascoded like the reference so that
* it copies 1:1 a side. Its ratio to the tail sets the folding sinks against the pair's half
* tail: with 2 fingers (10 uA, copied 6x) its mismatch alone moved the output CM by ~45 mV
* (1 sigma, through the ~16 uS of the old CMFB); 12 fingers at l = 2 cut that ~5x
XMPB1  rp1 ibias vdd vdd sky130_fd_pr__pfet_01v8 w=240 l=2 nf=12 ad=34.8 as=40.6 pd=243.5 ps=284.1
XMPB1c vbn vbpc rp1 vdd sky130_fd_pr__pfet_01v8 w=120 l=0.5 nf=12 ad=17.4 as=20.3 pd=123.5 ps=144.1
* NMOS reference: 6 units (w = 4, l = 4, Vov ~ 0.28 V, 10 uA), each over its own unit
* degeneration resistor (15 k, 0.15 V), as separate instances so that the folding sinks copy
* the average of six draws 1:1 a side; under a cascode at vbnc (same current density as the
* folding cascodes) so that they see the folding sinks' Vds. Long L and the degeneration cut
* the sinks' 1/f and thermal noise current, which otherwise dominates the input noise
XMNB1a rn1 vbn sn1a vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRNB1a sn1a vss vss sky130_fd_pr__res_high_po w=1.41 l=64
XMNB1b rn1 vbn sn1b vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRNB1b sn1b vss vss sky130_fd_pr__res_high_po w=1.41 l=64
XMNB1c rn1 vbn sn1c vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRNB1c sn1c vss vss sky130_fd_pr__res_high_po w=1.41 l=64
XMNB1d rn1 vbn sn1d vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRNB1d sn1d vss vss sky130_fd_pr__res_high_po w=1.41 l=64
XMNB1e rn1 vbn sn1e vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRNB1e sn1e vss vss sky130_fd_pr__res_high_po w=1.41 l=64
XMNB1f rn1 vbn sn1f vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRNB1f sn1f vss vss sky130_fd_pr__res_high_po w=1.41 l=64
* cascode of the reference: 6 fingers of the folding cascode (w = 10, l = 1 at 10 uA)
XMNBc  vbn vbnc rn1 vss sky130_fd_pr__nfet_01v8 w=60 l=1 nf=6 ad=8.7 as=10.15 pd=61.74 ps=72.03
* 10 uA into a narrow diode: vbnc = Vgs(cascode) + ~0.5 V for the folding sinks' Vds
* (degeneration 0.15 V + Vds,sat 0.28 V)
XMPB2  vbnc ibias vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16
XMNB2  vbnc vbnc vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 10 uA pulled through a narrow PMOS diode: vbpc = vdd - (Vsg(cascode) + ~0.25 V). Its sink
* is biased from its own uncascoded branch (vbn0), not from vbn: vbn's feeder is cascoded at
* vbpc, and a vbpc sink on vbn closed a loop that could rest with no current (it did at
* ff_cold). Only vbpc's level, not a ratio, depends on this branch
XMPB4  vbn0 ibias vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16
XMNB4  vbn0 vbn0 sn4 vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRNB4  sn4 vss vss sky130_fd_pr__res_high_po w=1.41 l=64
XMNB3  vbpc vbn0 sn3 vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRNB3  sn3 vss vss sky130_fd_pr__res_high_po w=1.41 l=64
XMPB3  vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- stage 1 ------------------------------------------------------------------------------
* tail 120 uA, 24 unit fingers (Vsd,sat ~ 0.13 V): 60 uA a side sets gm1 for the noise
* line. Under a cascode at vbpc like the reference: MPT sees the reference's Vsd, so
* tail/2 + top matches the folding sinks by count and the output CM error stays small. At
* ss_cold (0.33 V left above the pair) MPTc drops near triode and MPT still holds ~0.19 V
XMPT   tt1 ibias vdd vdd sky130_fd_pr__pfet_01v8 w=480 l=2 nf=24 ad=69.6 as=75.4 pd=487 ps=527.5
XMPTc  tail vbpc tt1 vdd sky130_fd_pr__pfet_01v8 w=240 l=0.5 nf=24 ad=34.8 as=37.7 pd=246.9 ps=267.5
* input pair, 6 separate instances a side (ABABAB over BABABA in layout, dummies at the row
* ends), W/L = 375/0.35 a side, fingers of 12.5 um (15.625 would centre off the 5 nm grid):
* gm/Id ~ 17 (gm ~ 1 mS at 60 uA) for the 10 nV/rtHz line; shortest L gives the lowest
* Vsg at ss_cold (vcm = 0.81 V) so the tail keeps ~0.3 V; WL = 131 um^2 a side for the
* 1.5 mV offset line (the pair is nearly all of the offset; 4 a side sat at its limit);
* bulk on the tail node (own n-well): no body effect on the headroom
XMP1a1 f1p vip tail tail sky130_fd_pr__pfet_01v8_lvt w=62.5 l=0.35 nf=5 ad=10.88 as=10.88 pd=76.74 ps=76.74
XMP1a2 f1p vip tail tail sky130_fd_pr__pfet_01v8_lvt w=62.5 l=0.35 nf=5 ad=10.88 as=10.88 pd=76.74 ps=76.74
XMP1a3 f1p vip tail tail sky130_fd_pr__pfet_01v8_lvt w=62.5 l=0.35 nf=5 ad=10.88 as=10.88 pd=76.74 ps=76.74
XMP1a4 f1p vip tail tail sky130_fd_pr__pfet_01v8_lvt w=62.5 l=0.35 nf=5 ad=10.88 as=10.88 pd=76.74 ps=76.74
XMP1a5 f1p vip tail tail sky130_fd_pr__pfet_01v8_lvt w=62.5 l=0.35 nf=5 ad=10.88 as=10.88 pd=76.74 ps=76.74
XMP1a6 f1p vip tail tail sky130_fd_pr__pfet_01v8_lvt w=62.5 l=0.35 nf=5 ad=10.88 as=10.88 pd=76.74 ps=76.74
XMP1b1 f1n vin tail tail sky130_fd_pr__pfet_01v8_lvt w=62.5 l=0.35 nf=5 ad=10.88 as=10.88 pd=76.74 ps=76.74
XMP1b2 f1n vin tail tail sky130_fd_pr__pfet_01v8_lvt w=62.5 l=0.35 nf=5 ad=10.88 as=10.88 pd=76.74 ps=76.74
XMP1b3 f1n vin tail tail sky130_fd_pr__pfet_01v8_lvt w=62.5 l=0.35 nf=5 ad=10.88 as=10.88 pd=76.74 ps=76.74
XMP1b4 f1n vin tail tail sky130_fd_pr__pfet_01v8_lvt w=62.5 l=0.35 nf=5 ad=10.88 as=10.88 pd=76.74 ps=76.74
XMP1b5 f1n vin tail tail sky130_fd_pr__pfet_01v8_lvt w=62.5 l=0.35 nf=5 ad=10.88 as=10.88 pd=76.74 ps=76.74
XMP1b6 f1n vin tail tail sky130_fd_pr__pfet_01v8_lvt w=62.5 l=0.35 nf=5 ad=10.88 as=10.88 pd=76.74 ps=76.74
* folding sinks, fixed part 60 uA: 6 unit devices a side, each over its own unit resistor
* (separate instances: own mismatch draws, ratio exact by count); degeneration (gm R ~ 1.2)
* and L = 4 keep the sinks' noise current small against the pair's gm
XMN1a1 f1p vbn s1a1 vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRN1a1 s1a1 vss vss sky130_fd_pr__res_high_po w=1.41 l=64
XMN1a2 f1p vbn s1a2 vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRN1a2 s1a2 vss vss sky130_fd_pr__res_high_po w=1.41 l=64
XMN1a3 f1p vbn s1a3 vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRN1a3 s1a3 vss vss sky130_fd_pr__res_high_po w=1.41 l=64
XMN1a4 f1p vbn s1a4 vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRN1a4 s1a4 vss vss sky130_fd_pr__res_high_po w=1.41 l=64
XMN1a5 f1p vbn s1a5 vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRN1a5 s1a5 vss vss sky130_fd_pr__res_high_po w=1.41 l=64
XMN1a6 f1p vbn s1a6 vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRN1a6 s1a6 vss vss sky130_fd_pr__res_high_po w=1.41 l=64
XMN1b1 f1n vbn s1b1 vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRN1b1 s1b1 vss vss sky130_fd_pr__res_high_po w=1.41 l=64
XMN1b2 f1n vbn s1b2 vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRN1b2 s1b2 vss vss sky130_fd_pr__res_high_po w=1.41 l=64
XMN1b3 f1n vbn s1b3 vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRN1b3 s1b3 vss vss sky130_fd_pr__res_high_po w=1.41 l=64
XMN1b4 f1n vbn s1b4 vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRN1b4 s1b4 vss vss sky130_fd_pr__res_high_po w=1.41 l=64
XMN1b5 f1n vbn s1b5 vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRN1b5 s1b5 vss vss sky130_fd_pr__res_high_po w=1.41 l=64
XMN1b6 f1n vbn s1b6 vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRN1b6 s1b6 vss vss sky130_fd_pr__res_high_po w=1.41 l=64
* folding sinks, CMFB-steered part, 10 uA a side (8 units): see CMFB
* NMOS cascodes, 10 uA; L = 1 keeps their own 1/f noise small
XMN2a  o1p vbnc f1p vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMN2b  o1n vbnc f1n vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* PMOS top sources 10 uA (2 unit fingers): folding 70 = 60 (pair) + 10 (cascode branch)
XMP3a  c3p ibias vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16
XMP3b  c3n ibias vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16
* PMOS cascodes, 10 uA
XMP4a  o1p vbpc c3p vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
XMP4b  o1n vbpc c3n vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16

* ---- stage 2 ------------------------------------------------------------------------------
* PMOS-lvt common source, 70 uA: gm2 ~ 0.8 mS against the output's load, ~1.3 pF of rfb, the
* CM sense and wires, plus chop_out and G1's three gates (~3.4 pF behind ~2.3 k at 6 MHz): an
* output pole near 25 MHz, which Rz's zero takes out; lvt at L = 1 puts o1 = vdd - Vsg mid-way
* between the NMOS and PMOS cascode limits
XMP5a  vop o1p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=36 l=1 nf=2 ad=5.22 as=10.44 pd=36.58 ps=73.16
XMP5b  von o1n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=36 l=1 nf=2 ad=5.22 as=10.44 pd=36.58 ps=73.16
* NMOS sinks 70 uA: 7 unit fingers over 1/7 of the unit resistor (2.14 k, one wide segment),
* 0.15 + 0.28 V: the output may swing down to ~0.45 V
XMN5a  vop vbn s5a vss sky130_fd_pr__nfet_01v8 w=28 l=4 nf=7 ad=4.64 as=4.64 pd=34.32 ps=34.32
XMN5b  von vbn s5b vss sky130_fd_pr__nfet_01v8 w=28 l=4 nf=7 ad=4.64 as=4.64 pd=34.32 ps=34.32
XRN5a  s5a vss vss sky130_fd_pr__res_high_po w=5.73 l=36.7
XRN5b  s5b vss vss sky130_fd_pr__res_high_po w=5.73 l=36.7
* Miller compensation, 0.51 pF: DM loop crossover 5.0 to 6.7 MHz at beta ~ 1/25.5 with the
* chain's load (6.0 at tt: GBW ~ 150 MHz), chopper-edge settling tau ~ 27 ns
XCca   o1p zp sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XCcb   o1n zn sky130_fd_pr__cap_mim_m3_1 w=16 l=16
* Rz ~ 16 k, above (1 + C_load/Cc)/gm2 ~ 13 k: the LHP zero (~21 MHz) sits just under the
* loaded output pole and lifts the CM loop's phase too (10.6 k left 61.5 deg at ff_hot); past
* crossover the DM loop gain keeps a shelf (Cf raises beta there) of -8 dB at worst (ss), gain
* margin 25 dB. Beside Cc in the stage-2 n-well: body on vdd
XRza   zp vop vdd sky130_fd_pr__res_high_po w=1.41 l=68
XRzb   zn von vdd sky130_fd_pr__res_high_po w=1.41 l=68

* ---- CMFB: resistive CM sense, one undegenerated pair, lag-lead split mirror ---------------
* The output CM error is the stage-1 current error at the folding nodes (mismatch of the
* tail, the reference copies and the sinks) divided by the CMFB transconductance there: the
* two degenerated pairs gave ~16 uS a side, i.e. ~40 to 60 mV sigma. Here the CM is sensed
* by resistors, so the pair sees only the CM error (no need to stay linear over the DM
* swing), needs no degeneration and gives ~75 uS a side at DC. Above ~0.4 MHz only 1 of the
* 8 steered units a side follows (the other 7 sit behind an RC), so the CM loop crosses
* over at ~9 uS / Cc (2.5 MHz) and keeps its margin.
* sense: 1 Mohm a side (light DM load against Rf + Rin ~ 282 k), each bypassed by 300 fF so
* that the pair's gate capacitance (~0.2 pF) makes no pole in the CM loop
XRcp   vop vcms vss sky130_fd_pr__res_high_po w=0.35 l=1077
XRcn   von vcms vss sky130_fd_pr__res_high_po w=0.35 l=1077
XCcp   vop vcms sky130_fd_pr__cap_mim_m3_1 w=12.25 l=12.25
XCcn   von vcms sky130_fd_pr__cap_mim_m3_1 w=12.25 l=12.25
* reference side: the same network from vcm, so that vcm enters the loop exactly where the
* output CM does (the stb bench's CM method relies on it) and both gates see one impedance
XRrp   vcm vcmr vss sky130_fd_pr__res_high_po w=0.35 l=1077
XRrn   vcm vcmr vss sky130_fd_pr__res_high_po w=0.35 l=1077
XCrp   vcm vcmr sky130_fd_pr__cap_mim_m3_1 w=12.25 l=12.25
XCrn   vcm vcmr sky130_fd_pr__cap_mim_m3_1 w=12.25 l=12.25
* tail 20 uA, 4 unit fingers, 2x the 10 uA each side steers at balance; Vsd 0.2 V at
* ss_cold (Vsd,sat 0.09 V): it must stay saturated, else the pair runs unbalanced
XMPC   sc ibias vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=2 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.7
* pair: lvt near weak inversion (gm/Id ~ 17, gm ~ 0.15 mS); L = 0.5 keeps Vsg at 0.61 V at
* ss_cold (vcm = 0.81 V), so the tail keeps 0.2 V (L = 1 left it in triode); W L = 60 um^2
* a device: pair offset sigma ~ 2 mV, which is a CM error directly
XMPS1  cx vcms sc vdd sky130_fd_pr__pfet_01v8_lvt w=120 l=0.5 nf=12 ad=17.4 as=20.3 pd=123.5 ps=144.1
XMPS2  cy vcmr sc vdd sky130_fd_pr__pfet_01v8_lvt w=120 l=0.5 nf=12 ad=17.4 as=20.3 pd=123.5 ps=144.1
* CMFB diode: 8 NMOS units (1.25 uA each) as separate instances, under a cascode at vbnc
* like the folding nodes; each folding node takes 8 equal units, 1 straight from cx (fast
* path) and 7 from cxf behind the RC (slow path): DC ratio 8/8, high-frequency ratio 1/8
XMNCX1 rcx cx vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNCX2 rcx cx vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNCX3 rcx cx vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNCX4 rcx cx vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNCX5 rcx cx vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNCX6 rcx cx vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNCX7 rcx cx vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNCX8 rcx cx vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNCXc cx vbnc rcx vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* the same diode on the reference half: equal drain levels on both pair devices
XMNCY1 rcy cy vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNCY2 rcy cy vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNCY3 rcy cy vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNCY4 rcy cy vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNCY5 rcy cy vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNCY6 rcy cy vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNCY7 rcy cy vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNCY8 rcy cy vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNCYc cy vbnc rcy vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* slow path RC: 2 Mohm into 1 pF plus the 14 gates (pole ~ 50 kHz, zero 8x higher,
* ~8 deg of lag at the 2.5 MHz CM crossover); the slow part settles in ~0.5 us, well inside
* the 2.5 us chopper half period
XRf    cx cxf vss sky130_fd_pr__res_high_po w=0.35 l=2154
XCf    cxf vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
* steered folding sinks, 8 units a side (10 uA): fast unit on cx, slow units on cxf
XMN1cfa f1p cx vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN1cfb f1n cx vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN1csa1 f1p cxf vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN1csa2 f1p cxf vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN1csa3 f1p cxf vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN1csa4 f1p cxf vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN1csa5 f1p cxf vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN1csa6 f1p cxf vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN1csa7 f1p cxf vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN1csb1 f1n cxf vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN1csb2 f1n cxf vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN1csb3 f1n cxf vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN1csb4 f1n cxf vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN1csb5 f1n cxf vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN1csb6 f1n cxf vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN1csb7 f1n cxf vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends ota_fc
