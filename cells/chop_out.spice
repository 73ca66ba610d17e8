.subckt chop_out vdd vss clk clkb en inp inn outp outn

* ---- matched RC delay lines on clk and clkb ----
* res_high_po w = 0.35 (narrowest drawable), l = 60: ~57 kOhm; MIM 11 x 11 um: 242 fF, plus
* ~40 fF of inverter gate: tau_rc ~ 16 ns (l = 105 gave 28 ns of delay, past tau ln2)
xrdk  clk  ckd  vss sky130_fd_pr__res_high_po w=0.35 l=60
xrdkb clkb ckbd vss sky130_fd_pr__res_high_po w=0.35 l=60
xcdk  ckd  vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcdkb ckbd vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11

* ---- input inverters on the slow ramps: L = 1 um limits the crowbar current during the ~20 ns
*      ramp and lowers threshold mismatch (timing sigma ~ tau_rc * dVt/0.9 V) ----
xick_n  ck_n1  ckd  vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xick_p  ck_n1  ckd  vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xickb_n ckb_n1 ckbd vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xickb_p ckb_n1 ckbd vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
* four inverters restore sharp edges (ck_n = not clk, delayed): the AOI21 and NOR3 inputs
* have different thresholds, so their edges must be short (~0.1 ns) for equal phase lengths
xick2_n ck_2   ck_n1  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xick2_p ck_2   ck_n1  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xick3_n ck_3   ck_2   vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xick3_p ck_3   ck_2   vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xick4_n ck_4   ck_3   vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xick4_p ck_4   ck_3   vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xick5_n ck_n   ck_4   vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xick5_p ck_n   ck_4   vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xickb2_n ckb_2 ckb_n1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xickb2_p ckb_2 ckb_n1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xickb3_n ckb_3 ckb_2  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xickb3_p ckb_3 ckb_2  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xickb4_n ckb_4 ckb_3  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xickb4_p ckb_4 ckb_3  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xickb5_n ckb_n ckb_4  vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xickb5_p ckb_n ckb_4  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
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

* ---- A1 = AOI21: not((ck_n and en) or blive) ----
xa1_n1 a1   ck_n a1x  vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xa1_n2 a1x  en   vss  vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xa1_n3 a1   blive vss  vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa1_p1 a1y  ck_n vdd  vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xa1_p2 a1y  en   vdd  vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xa1_p3 a1   blive a1y  vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---- B1 = NOR3: not(ckb_n or en_n or alive) ----
xb1_n1 b1   ckb_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb1_n2 b1   en_n  vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb1_n3 b1   alive vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb1_p1 b1y1 en_n  vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xb1_p2 b1y2 ckb_n b1y1 vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xb1_p3 b1   alive b1y2 vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* ---- drivers: NMOS lines carry ~30 fF (1/2 um), PMOS lines ~80 fF (2/4 um) ----
* pha = not(a1n) (NMOS gates), pham = not(a1nn) (PMOS gates, one inverter later)
xda1_n  a1n  a1   vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xda1_p  a1n  a1   vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xda2_n  a1nn a1n  vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xda2_p  a1nn a1n  vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdan_n  pha  a1n  vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdan_p  pha  a1n  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdap_n  pham a1nn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdap_p  pham a1nn vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdb1_n  b1n  b1   vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xdb1_p  b1n  b1   vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdb2_n  b1nn b1n  vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xdb2_p  b1nn b1n  vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdbn_n  phb  b1n  vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdbn_p  phb  b1n  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdbp_n  phbm b1nn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdbp_p  phbm b1nn vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---- transmission gates: Ron <= 2 kOhm over vdd/2 +- 0.38 V at ss_cold ----
* NMOS lvt W = 8, L = 0.15: ~1.7 kOhm alone at ss_cold mid-rail, weaker toward the top;
* PMOS lvt W = 12, L = 0.35 (lvt minimum): carries the upper half of the swing; together
* ~1.3 kOhm at ss_cold mid-rail (W = 4/8 gave 2.8 kOhm there).
* Small: their channel charge (~5 fC) lands on G1's gate, referred by 24.5 to the input.
xsan   outp pha  inp vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsap   outp pham inp vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
xsbn   outn pha  inn vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsbp   outn pham inn vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
xscn   outn phb  inp vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xscp   outn phbm inp vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
xsdn   outp phb  inn vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsdp   outp phbm inn vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58

* ---- wire load estimates (until drawn) ----
Cw_pha  pha  vss 5f   $ wire load estimate
Cw_pham pham vss 5f   $ wire load estimate
Cw_phb  phb  vss 5f   $ wire load estimate
Cw_phbm phbm vss 5f   $ wire load estimate
Cw_inp  inp  vss 5f   $ wire load estimate
Cw_inn  inn  vss 5f   $ wire load estimate
Cw_outp outp vss 5f   $ wire load estimate
Cw_outn outn vss 5f   $ wire load estimate
Cw_clk  clk  vss 5f   $ wire load estimate
Cw_clkb clkb vss 5f   $ wire load estimate
.ends chop_out
