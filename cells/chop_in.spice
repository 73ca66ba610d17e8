.subckt chop_in vdd vss clk clkb en inp inn outp outn

* ---- input buffers: identical inverters on clk and clkb (equal switching thresholds) ----
* small: the 1 kOhm source sees ~5 fF, 5 ps; the inverter sharpens the 2 ns bench edge
xick_n  ck_n  clk  vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xick_p  ck_n  clk  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xickb_n ckb_n clkb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xickb_p ckb_n clkb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* en is static (test mode): minimum inverter
xien_n  en_n  en   vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xien_p  en_n  en   vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* ---- feedback: a_live = nand(pham, not pha) is high while either gate of phase A is still on
*      (NMOS line above, or PMOS line below, the sense thresholds); b_live likewise. Both lines
*      are sensed because their edges cross in time (the NMOS line's driver sees less load), so a
*      phase turns on only after both gates of the other are off (break before make).
*      Sense thresholds skewed toward the off rail: phan rises only when pha is low (strong
*      NMOS, weak long PMOS), alive falls only when pham is high (weak long series NMOS). ----
xfan_n phan  pha  vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xfan_p phan  pha  vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42
xfa_n1 alive pham fax vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42
xfa_n2 fax   phan vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42
xfa_p1 alive pham vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xfa_p2 alive phan vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xfbn_n phbn  phb  vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xfbn_p phbn  phb  vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42
xfb_n1 blive phbm fbx vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42
xfb_n2 fbx   phbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42
xfb_p1 blive phbm vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xfb_p2 blive phbn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* ---- A1 = AOI21: not((ck_n and en) or blive) -- phase A request, blocked while B is on ----
* series NMOS 2x the parallel one, series PMOS 2x: rise/fall near the NOR3 below
xa1_n1 a1   ck_n a1x  vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xa1_n2 a1x  en   vss  vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xa1_n3 a1   blive vss  vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa1_p1 a1y  ck_n vdd  vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xa1_p2 a1y  en   vdd  vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xa1_p3 a1   blive a1y  vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---- B1 = NOR3: not(ckb_n or en_n or alive) -- phase B request, blocked while A is on ----
* three series PMOS at 6 um: pull-up close to the AOI21's two series at 4 um
xb1_n1 b1   ckb_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb1_n2 b1   en_n  vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb1_n3 b1   alive vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb1_p1 b1y1 en_n  vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xb1_p2 b1y2 ckb_n b1y1 vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xb1_p3 b1   alive b1y2 vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* ---- phase A drivers: a1 -> a1n -> a1nn; pha = not(a1n) drives the NMOS gates,
*      pham = not(a1nn) the PMOS gates (one small inverter later: PMOS edge trails by ~50 ps) ----
* pre-drivers: load ~40 fF (a1n) and ~70 fF (a1nn), sub-100 ps edges
xda1_n  a1n  a1   vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xda1_p  a1n  a1   vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xda2_n  a1nn a1n  vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xda2_p  a1nn a1n  vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* NMOS gate line: 2 x 180 um lvt gates, ~0.6 pF; 6/12 um gives ~0.5 ns edges
xdan_n  pha  a1n  vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdan_p  pha  a1n  vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
* PMOS gate line: 2 x 200 um x 0.35 um gates, ~1.4 pF; 12/24 um for similar edges
xdap_n  pham a1nn vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xdap_p  pham a1nn vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58

* ---- phase B drivers, the same ----
xdb1_n  b1n  b1   vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdb1_p  b1n  b1   vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdb2_n  b1nn b1n  vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdb2_p  b1nn b1n  vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdbn_n  phb  b1n  vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdbn_p  phb  b1n  vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xdbp_n  phbm b1nn vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xdbp_p  phbm b1nn vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58

* ---- transmission gates ----
* NMOS: lvt, L = 0.15, W = 180 um as 12 fingers of 15 um: 74 ohm alone at ss_cold mid-rail,
*   the gate's Ron <= 100 ohm there with margin; one instance per gate (own mismatch draw).
* PMOS: lvt (the standard PMOS is off at ss_cold mid-rail), L = 0.35 (lvt minimum),
*   W = 200 um as 10 fingers of 20 um: lowers Ron most where the NMOS is weakest
*   (ss corners) and keeps the spread over corners near 55 ohm; its channel charge
*   partly cancels the NMOS's.
* drain = output side: 6 shared inner drains (NMOS), 5 (PMOS); sources at both ends.
xsan   outp pha  inp vss sky130_fd_pr__nfet_01v8_lvt w=180 l=0.15 nf=12 ad=26.1 as=30.45 pd=183.48 ps=214.06
xsap   outp pham inp vdd sky130_fd_pr__pfet_01v8_lvt w=200 l=0.35 nf=10 ad=29 as=34.8 pd=202.9 ps=243.48
xsbn   outn pha  inn vss sky130_fd_pr__nfet_01v8_lvt w=180 l=0.15 nf=12 ad=26.1 as=30.45 pd=183.48 ps=214.06
xsbp   outn pham inn vdd sky130_fd_pr__pfet_01v8_lvt w=200 l=0.35 nf=10 ad=29 as=34.8 pd=202.9 ps=243.48
xscn   outn phb  inp vss sky130_fd_pr__nfet_01v8_lvt w=180 l=0.15 nf=12 ad=26.1 as=30.45 pd=183.48 ps=214.06
xscp   outn phbm inp vdd sky130_fd_pr__pfet_01v8_lvt w=200 l=0.35 nf=10 ad=29 as=34.8 pd=202.9 ps=243.48
xsdn   outp phb  inn vss sky130_fd_pr__nfet_01v8_lvt w=180 l=0.15 nf=12 ad=26.1 as=30.45 pd=183.48 ps=214.06
xsdp   outp phbm inn vdd sky130_fd_pr__pfet_01v8_lvt w=200 l=0.35 nf=10 ad=29 as=34.8 pd=202.9 ps=243.48

.ends chop_in
