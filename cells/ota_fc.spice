* ota_fc - fully differential two-stage OTA of the bridge_afe front end
* Stage 1: PMOS-lvt input pair into NMOS folding sinks, NMOS and PMOS cascodes.
* Stage 2: class-A PMOS-lvt common source per side with an NMOS sink; Miller Cc + Rz per side.
* CMFB: two degenerated PMOS-lvt pairs (vop vs vcm, von vs vcm: differential difference);
* their summed current steers part of the folding sinks, so both stages sit inside the CM
* loop and the Miller capacitors compensate it as well as the DM loop.
* vop - von = +A (vip - vin). ibias: 10 uA sunk from this pin by bias_dac.
* Mirrors are built from one finger per type so that ratios are counts of equal fingers:
*   PMOS unit finger w = 10, l = 1 (5 uA); NMOS unit w = 4, l = 4 (10 uA), over a 15 k
*   unit resistor where degenerated.
* Nominal currents at tt: bias 4 x 10, tail 120, top sources 2 x 10, stage 2 2 x 70,
* CMFB 20 uA: about 340 uA from vdd.
.subckt ota_fc vdd vss vip vin vop von vcm ibias

* ---- bias ---------------------------------------------------------------------------------
* PMOS reference 2 fingers (10 uA): Vsd,sat ~ 0.12 V, the tail copy stays saturated at
* ss_cold. Low-voltage cascode reference (MPB under MPBc, gate vbpc like the top cascodes),
* so that MPB sees the Vsd of the top sources MP3 and their ratio holds at every corner
XMPB   rp ibias vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
* cascode of the reference: same density as MP4
XMPBc  ibias vbpc rp vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
* 10 uA into the NMOS reference (vbn), cascoded like the reference so that it copies 1:1
XMPB1  rp1 ibias vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
XMPB1c vbn vbpc rp1 vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
* NMOS reference: one unit (w = 4, l = 4, Vov ~ 0.28 V) over one unit degeneration resistor
* (15 k, 0.15 V), under a cascode at vbnc like the folding cascodes so that it sees the
* folding sinks' Vds. Long L and the degeneration cut the folding sinks' 1/f and thermal
* noise current, which otherwise dominates the input noise at 200 kHz
XMNB1  rn1 vbn sn1 vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRNB1  sn1 vss vss sky130_fd_pr__res_high_po w=1.41 l=64
XMNB1c vbn vbnc rn1 vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* 10 uA into a narrow diode: vbnc = Vgs(cascode) + ~0.5 V for the folding sinks' Vds
* (degeneration 0.15 V + Vds,sat 0.28 V)
XMPB2  vbnc ibias vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
XMNB2  vbnc vbnc vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 10 uA pulled through a narrow PMOS diode: vbpc = vdd - (Vsg(cascode) + ~0.25 V)
XMNB3  vbpc vbn sn3 vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRNB3  sn3 vss vss sky130_fd_pr__res_high_po w=1.41 l=64
XMPB3  vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- stage 1 ------------------------------------------------------------------------------
* tail 120 uA, 24 unit fingers (Vsd,sat ~ 0.13 V): 60 uA a side sets gm1 for the noise
* line. Under a cascode at vbpc like the reference: MPT sees the reference's Vsd, so tail/2 + top matches the folding sinks by count and the
* output CM error stays small. At ss_cold (0.33 V left above the pair) MPTc drops into
* triode and MPT still holds ~0.25 V
XMPT   tt1 ibias vdd vdd sky130_fd_pr__pfet_01v8 w=240 l=1 nf=24 ad=34.8 as=37.7 pd=246.9 ps=267.5
XMPTc  tail vbpc tt1 vdd sky130_fd_pr__pfet_01v8 w=240 l=0.5 nf=24 ad=34.8 as=37.7 pd=246.9 ps=267.5
* input pair, 4 separate instances a side (common centroid in layout), W/L = 300/0.35 a side:
* gm/Id ~ 17 (gm ~ 1 mS at 60 uA) for the 10 nV/rtHz line; shortest L gives the lowest
* Vsg at ss_cold (vcm = 0.81 V) so the tail keeps ~0.3 V; WL = 105 um^2 a side for offset;
* bulk on the tail node (own n-well): no body effect on the headroom
XMP1a1 f1p vip tail tail sky130_fd_pr__pfet_01v8_lvt w=75 l=0.35 nf=4 ad=10.88 as=16.31 pd=76.16 ps=114.2
XMP1a2 f1p vip tail tail sky130_fd_pr__pfet_01v8_lvt w=75 l=0.35 nf=4 ad=10.88 as=16.31 pd=76.16 ps=114.2
XMP1a3 f1p vip tail tail sky130_fd_pr__pfet_01v8_lvt w=75 l=0.35 nf=4 ad=10.88 as=16.31 pd=76.16 ps=114.2
XMP1a4 f1p vip tail tail sky130_fd_pr__pfet_01v8_lvt w=75 l=0.35 nf=4 ad=10.88 as=16.31 pd=76.16 ps=114.2
XMP1b1 f1n vin tail tail sky130_fd_pr__pfet_01v8_lvt w=75 l=0.35 nf=4 ad=10.88 as=16.31 pd=76.16 ps=114.2
XMP1b2 f1n vin tail tail sky130_fd_pr__pfet_01v8_lvt w=75 l=0.35 nf=4 ad=10.88 as=16.31 pd=76.16 ps=114.2
XMP1b3 f1n vin tail tail sky130_fd_pr__pfet_01v8_lvt w=75 l=0.35 nf=4 ad=10.88 as=16.31 pd=76.16 ps=114.2
XMP1b4 f1n vin tail tail sky130_fd_pr__pfet_01v8_lvt w=75 l=0.35 nf=4 ad=10.88 as=16.31 pd=76.16 ps=114.2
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
* folding sinks, CMFB-steered part, 10 uA nominal (1 unit a side against the 1-unit CMFB
* diode): gm_cm ~ 25 uS, CM crossover ~ 5 MHz; L = 4 for 1/f noise
XMN1ca1 f1p cx vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN1cb1 f1n cx vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* NMOS cascodes, 10 uA; L = 1 keeps their own 1/f noise small
XMN2a  o1p vbnc f1p vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMN2b  o1n vbnc f1n vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* PMOS top sources 10 uA (2 unit fingers): folding 70 = 60 (pair) + 10 (cascode branch)
XMP3a  c3p ibias vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
XMP3b  c3n ibias vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
* PMOS cascodes, 10 uA
XMP4a  o1p vbpc c3p vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
XMP4b  o1n vbpc c3n vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16

* ---- stage 2 ------------------------------------------------------------------------------
* PMOS-lvt common source, 70 uA: gm2 ~ 0.8 mS puts the output pole near 90 MHz with ~1.3 pF
* load; lvt at L = 1 puts o1 = vdd - Vsg mid-way between the NMOS and PMOS cascode limits
XMP5a  vop o1p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=36 l=1 nf=2 ad=5.22 as=10.44 pd=36.58 ps=73.16
XMP5b  von o1n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=36 l=1 nf=2 ad=5.22 as=10.44 pd=36.58 ps=73.16
* NMOS sinks 70 uA: 7 unit fingers over 1/7 of the unit resistor (2.14 k, one wide segment),
* 0.15 + 0.28 V: the output may swing down to ~0.45 V
XMN5a  vop vbn s5a vss sky130_fd_pr__nfet_01v8 w=28 l=4 nf=7 ad=4.64 as=4.64 pd=34.32 ps=34.32
XMN5b  von vbn s5b vss sky130_fd_pr__nfet_01v8 w=28 l=4 nf=7 ad=4.64 as=4.64 pd=34.32 ps=34.32
XRN5a  s5a vss vss sky130_fd_pr__res_high_po w=5.73 l=36.7
XRN5b  s5b vss vss sky130_fd_pr__res_high_po w=5.73 l=36.7
* Miller compensation, 0.51 pF: DM loop crossover ~ 7 MHz at beta ~ 1/25.5 (GBW ~ 190 MHz),
* chopper-edge settling tau ~ 21 ns
XCca   o1p zp sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XCcb   o1n zn sky130_fd_pr__cap_mim_m3_1 w=16 l=16
* Rz ~ 5.3 k (> 1/gm2 ~ 1.2 k): LHP zero near 70 MHz lifts the CM loop's phase; kept small
* enough that the high-frequency DM loop gain (Cf raises beta there) stays below -5 dB
XRza   zp vop vss sky130_fd_pr__res_high_po w=1.41 l=22
XRzb   zn von vss sky130_fd_pr__res_high_po w=1.41 l=22

* ---- CMFB: two degenerated pairs, 2 x 10 uA --------------------------------------------------
* each sense device has its own 5 uA source (1 unit finger); Rs ~ 60 k between the sources
* keeps each pair linear to +-250 mV (5 uA x 60 k) and sets the pair gm ~ 23 uS
XMPC1  sa1 ibias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMPC2  sa2 ibias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMPC3  sb1 ibias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMPC4  sb2 ibias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XRsa   sa1 sa2 vss sky130_fd_pr__res_high_po w=0.35 l=64
XRsb   sb1 sb2 vss sky130_fd_pr__res_high_po w=0.35 l=64
* sense devices: lvt in weak inversion (low Vsg), so that a gate at vcm + 250 mV at ss_cold
* still leaves its 5 uA source saturated
XMPS1  cx vop sa1 vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 nf=2 ad=4.35 as=8.7 pd=30.58 ps=61.16
XMPS2  cy vcm sa2 vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 nf=2 ad=4.35 as=8.7 pd=30.58 ps=61.16
XMPS3  cx von sb1 vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 nf=2 ad=4.35 as=8.7 pd=30.58 ps=61.16
XMPS4  cy vcm sb2 vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 nf=2 ad=4.35 as=8.7 pd=30.58 ps=61.16
* CMFB diode (10 uA nominal, 1 unit), mirrored 1:1 into each folding node; low-voltage
* cascode (MNCXc at vbnc) so that MNCX sees the folding sinks' Vds: the CMFB settles with
* the sense pairs balanced, i.e. the output CM at vcm
XMNCX  rcx cx vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNCXc cx vbnc rcx vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* the same for the reference-side drains: equal drain levels on both halves of each pair
XMNCY  rcy cy vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNCYc cy vbnc rcy vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* ---- wire load estimates (until drawn) ------------------------------------------------------
* wire load estimate: stage-1 outputs to the stage-2 gates and Cc
Cw_o1p o1p vss 10f
Cw_o1n o1n vss 10f
* wire load estimate: folding nodes across the input-pair array
Cw_f1p f1p vss 15f
Cw_f1n f1n vss 15f
* wire load estimate: outputs to the CMFB gates and the pins
Cw_vop vop vss 20f
Cw_von von vss 20f
* wire load estimate: input gates across the common-centroid array
Cw_vip vip vss 10f
Cw_vin vin vss 10f
.ends ota_fc
