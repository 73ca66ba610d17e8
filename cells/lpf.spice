* lpf: 2nd-order Butterworth Gm-C low-pass, fc ~ 10.7 kHz at N = 16 (tt, with 10 pF per output),
* trimmed to 10 kHz near N = 14; fc(0) <= 7.3 kHz and fc(31) >= 11.9 kHz at every corner
*
* Two-integrator loop of four equal gm_cells on floating MIM capacitors:
*   node 1 (n1p, n1n):  C1 dv1/dt = G (vin_d - v1 - vout)   G1 input, G2 damping, G3 feedback
*   output (vop, von):  C2 dvout/dt = G v1                  G4
*   H(s) = G^2 / (C1 C2 s^2 + G C2 s + G^2): H(0) = 1 - go/G, w0 = G/sqrt(C1 C2), Q = sqrt(C1/C2).
* The inversions of G2 and G3 are made by crossing their inputs. A master gm_cell with tune_amp
* sets vtune of all five so that G = (I(N)/2)/(iv R_v) (3.56 uS at N = 16; the master sees
* Vref = iv R_v ~ 89 mV, where its large-signal G matches the slaves' small-signal G).
* Common mode (review R3): one sense per node. G2's sense holds node 1 (its cmo drives cm1, the
* load gates of G1, G2 and G3); G1's and G3's senses are left on private nets. G4 holds the
* output with its own sense (cm2); the master holds its outputs (cmm).
*
* Ports: vdd vss vip vin vop von vcm itune itail1 itail2 itail3 itail4 itail5 iv
*   itail1..4 -> G1..G4 ibias, itail5 -> master ibias, itune and iv -> tune_amp (all DAC sinks).
.subckt lpf vdd vss vip vin vop von vcm itune itail1 itail2 itail3 itail4 itail5 iv

* G1: input -> node 1 (+)
XG1 vdd vss vip vin n1p n1n vcm vtune itail1 cm1 cmo1 gm_cell
* G2: node 1 -> node 1 (-), inputs crossed; its sense holds node 1
XG2 vdd vss n1n n1p n1p n1n vcm vtune itail2 cm1 cm1 gm_cell
* G3: output -> node 1 (-), inputs crossed
XG3 vdd vss von vop n1p n1n vcm vtune itail3 cm1 cmo3 gm_cell
* G4: node 1 -> output (+); its sense holds the output
XG4 vdd vss n1p n1n vop von vcm vtune itail4 cm2 cm2 gm_cell
* master: Vref across its inputs, output current compared with I(N) in tune_amp
XGM vdd vss vrp vrn vsp vsn vcm vtune itail5 cmm cmm gm_cell
XTA vdd vss vcm iv itune vrp vrn vsp vsn vtune tune_amp

* C1 = C2/2 (Q = 0.707 by the ratio), floating MIM in 25 x 25 um units (1.25 pF), half of the
* units each way round so that the plates' parasitics load both sides alike.
* C1: 30 units, 37.5 pF
XC1a n1p n1n sky130_fd_pr__cap_mim_m3_1 w=25 l=25 m=15
XC1b n1n n1p sky130_fd_pr__cap_mim_m3_1 w=25 l=25 m=15
* C2: 56 units, 70 pF, plus 5 pF differential from the 10 pF-per-side load outside
XC2a vop von sky130_fd_pr__cap_mim_m3_1 w=25 l=25 m=28
XC2b von vop sky130_fd_pr__cap_mim_m3_1 w=25 l=25 m=28

* Miller compensation of each common-mode loop: MIM from the sensing cell's cm node to both
* outputs of its node. For CM it splits the poles (the cm node becomes dominant); for DM the cm
* node is a virtual ground and the pair adds its capacitance per side. Node 1: 1 pF each
* (23 x 23 um). Output and master: 2.6 pF (36 x 36 um) and 4 pF (45 x 45 um) each: the cells'
* degenerated loads (gm_cell, noise) carry about 2x less gm from cm2/cmm and 9x the gate area on it,
* and at 1 pF those loops kept 44-57 deg (ff_hot, ss_hot); 4 pF on the master costs the tuning
* loop 5 deg at ss_cold. The output's pair adds 1.3 pF differential to C2 (0.5 pF before: fc -0.5%).
XCM1p cm1 n1p sky130_fd_pr__cap_mim_m3_1 w=23 l=23
XCM1n cm1 n1n sky130_fd_pr__cap_mim_m3_1 w=23 l=23
XCM2p cm2 vop sky130_fd_pr__cap_mim_m3_1 w=36 l=36
XCM2n cm2 von sky130_fd_pr__cap_mim_m3_1 w=36 l=36
XCMMp cmm vsp sky130_fd_pr__cap_mim_m3_1 w=45 l=45
XCMMn cmm vsn sky130_fd_pr__cap_mim_m3_1 w=45 l=45

* wire load estimate
Cw_n1p n1p vss 50f
* wire load estimate
Cw_n1n n1n vss 50f
* wire load estimate
Cw_vt vtune vss 100f
.ends lpf
