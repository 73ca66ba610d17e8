.subckt bias_dac vdd vss iref trim4 trim3 trim2 trim1 trim0 itune itail1 itail2 itail3 itail4 itail5 iv ibias_ota vcm

* ---- reference diode: 5 units of 2/8 um, 200 nA each: moderate inversion (Vov ~ 80 mV),
*      sigma(Vt) = 3.4 mV/sqrt(16 um^2) = 0.84 mV, ~1.7% per unit current ----
xref iref iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 m=5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- fixed PTAT outputs (m copies: ratio accuracy, not matching, matters here) ----
* ibias_ota 10 uA: 50 units, Vdsat ~ 0.12 V, L = 8 for output resistance
xota ibias_ota iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 m=50 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- iv: a PTAT voltage across a resistor matched to R_v ----
* tune_amp's Vref = iv R_v must rise with T as I(N) does, so iv is the Vgs difference of a 1:4
* pair in weak inversion over a copy of one R_v half, and G loses R_v's +0.51e-3/K. Both sides
* run at 200 nA on one body, which takes most of the slope factor n out: v(vx) = 43.5 mV at
* 27 C, 34.5 at -40 C, 54.3 at 105 C, the same at tt, ss and ff within 0.1 mV.
xvr vpg iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 200 nA unit
xvp vpg vpg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 200 nA into each side; L = 8 for output resistance
xvpb vgb vpg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xvpd vgd vpg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
* dense side: 2 units of 16/4 (inversion coefficient ~0.05 at 200 nA); sense of the loop
xva vgd vgb vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=2 mult=2
* sparse side: 8 units, diode from vgb down to vx; L = 4 keeps DIBL between the sides' Vds small
xvb vgb vgb vx vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=8 mult=8
* cascode: iv from the pin into vx; lvt so that vgd stays near vgb (Vds of the two sides)
xvc iv vgd vx vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* R_v's unit: w = 0.69, l = 46.75, so that head share and coefficient follow R_v
xvrm vx vss vss sky130_fd_pr__res_high_po w=0.69 l=46.75
* the sparse side's 200 nA leaves through vx too: one more unit returns it at the pin
xvk iv iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
* loop pole at vgd: PMOS-lvt gate capacitor to vdd, ~3.4 pF (400 um^2), 75 deg at every corner
xvcc vdd vgd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=4

* ---- DAC units: 200 nA each, a bit's units as one instance (m = mult: its summed mismatch,
*      one draw at sigma/sqrt(m)); base 16 units ----
xubase    dbase iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=16 mult=16
* bit 0: 1 unit
xub0_00 d0 iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
* bit 1: 2 units
xub1      d1 iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2
* bit 2: 4 units
xub2      d2 iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4
* bit 3: 8 units
xub3      d3 iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=8 mult=8
* bit 4: 16 units
xub4      d4 iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=16 mult=16

* ---- trim input buffers: trimK -> tKn -> tKp (minimum inverters; static logic) ----
xi0an t0n trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi0ap t0n trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xi0bn t0p t0n  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi0bp t0p t0n  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xi1an t1n trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi1ap t1n trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xi1bn t1p t1n  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi1bp t1p t1n  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xi2an t2n trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi2ap t2n trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xi2bn t2p t2n  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi2bp t2p t2n  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xi3an t3n trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi3ap t3n trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xi3bn t3p t3n  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi3bp t3p t3n  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xi4an t4n trim4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi4ap t4n trim4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xi4bn t4p t4n  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi4bp t4p t4n  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* ---- steering pairs: on -> summing node nsum, off -> vdd. W/L = 1/0.5: Vgs ~ 0.6 V at 3.2 uA,
*      so a unit's drain sits near vdd - 0.6 V whether on (switch in triode to nsum) or off
*      (switch saturated to vdd); the base passes an always-on switch of the same size so its
*      drain sees the same voltage as the bits'. ----
xsbase nsum vdd  dbase vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs0on  nsum t0p d0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs0off vdd  t0n d0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1on  nsum t1p d1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1off vdd  t1n d1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2on  nsum t2p d2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2off vdd  t2n d2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs3on  nsum t3p d3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs3off vdd  t3n d3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs4on  nsum t4p d4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs4off vdd  t4n d4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- divide by 10: PMOS diode of 10 units into one unit: I(N) = 20 nA (16 + N). lvt, 8/8 um,
*      up to 0.94 uA each: the standard PMOS (|Vt| ~ 1 V) left nsum at 0.72 V at tt, too little
*      under the units and switches at ss_cold; lvt keeps nsum >= 0.8 V at ss_cold. L = 8: the
*      output unit sits at Vsd ~ 1.2 V against the diode's ~0.6 V; L = 2 read I(16) 10% high,
*      L = 8 3-6% high (a scale error the trim absorbs; it drifts < 1% from -40 to 105 C) ----
xpd  nsum nsum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 m=10 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpo  nout nsum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ---- I(N) to ten sinks (itail1 and itail3 take three each), 1:1 from one NMOS diode. W/L = 8/8: Vov ~ 90 mV at 940 nA (compliance
*      0.3 V with margin), sigma(Vt) 0.42 mV (< 1% between outputs), L = 8 for output
*      resistance; one instance an output ----
xnd    nout   nout vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xotune itune  nout vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
* itail1 and itail3: 3 x I(N) for lpf's three-wide G1 and G3, three units each (m = mult = 3)
xot1   itail1 nout vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=3 mult=3
xot2   itail2 nout vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xot3   itail3 nout vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=3 mult=3
xot4   itail4 nout vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xot5   itail5 nout vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ---- vcm = vdd/2: 12 equal segments, w = 0.35 (narrowest drawable), l = 100 um:
*      ~93 kOhm each, 560 kOhm in all (1.6 uA at 1.8 V); separate instances for the ratio ----
xrv01 vdd  nv1  vss sky130_fd_pr__res_high_po w=0.35 l=100
xrv02 nv1  nv2  vss sky130_fd_pr__res_high_po w=0.35 l=100
xrv03 nv2  nv3  vss sky130_fd_pr__res_high_po w=0.35 l=100
xrv04 nv3  nv4  vss sky130_fd_pr__res_high_po w=0.35 l=100
xrv05 nv4  nv5  vss sky130_fd_pr__res_high_po w=0.35 l=100
xrv06 nv5  vcm  vss sky130_fd_pr__res_high_po w=0.35 l=100
xrv07 vcm  nv7  vss sky130_fd_pr__res_high_po w=0.35 l=100
xrv08 nv7  nv8  vss sky130_fd_pr__res_high_po w=0.35 l=100
xrv09 nv8  nv9  vss sky130_fd_pr__res_high_po w=0.35 l=100
xrv10 nv9  nv10 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrv11 nv10 nv11 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrv12 nv11 vss  vss sky130_fd_pr__res_high_po w=0.35 l=100
* 30 x 30 um MIM, 1.8 pF: with the divider's 140 kOhm, 0.25 us; filters kicks from the gates
xcv  vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* ---- wire load estimates (until drawn) ----
Cw_nref  iref  vss 50f  $ wire load estimate: gate line along 126 units
Cw_nsum  nsum  vss 20f  $ wire load estimate
Cw_nout  nout  vss 20f  $ wire load estimate: gate line to ten sinks
Cw_vcm   vcm   vss 30f  $ wire load estimate: vcm routed to ota_fc and lpf
.ends bias_dac
