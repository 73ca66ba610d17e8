.subckt lpf vdd vss vip vin vop von vcm itune itail1 itail2 itail3 itail4 itail5 iv

* INTEGRATORS
* G1: input -> node 1, three wide for noise; itail1 carries 3 x I(N)
XG1 vdd vss vip vin n1p n1n vcm vtune itail1 cm1 cmo1 gm_cell k=3
* G3: output -> node 1, inputs crossed, three wide; its sense holds node 1; itail3 carries 3 x I(N)
XG3 vdd vss von vop n1p n1n vcm vtune itail3 cm1 cm1 gm_cell k=3
* G4: node 1 -> output; its sense holds the output
XG4 vdd vss n1p n1n vop von vcm vtune itail4 cm2 cm2 gm_cell
* G2: output -> output, inputs crossed (damping)
XG2 vdd vss von vop vop von vcm vtune itail2 cm2 cmo2 gm_cell

* TUNING
XGM vdd vss vrp vrn vsp vsn vcm vtune itail5 cmm cmm gm_cell
XTA vdd vss vcm iv itune vrp vrn vsp vsn vtune tune_amp

* CAPACITORS
* 1.25 pF units (25 x 25 um), half of them each way round so that the bottom plates load both
* sides alike. C1 = 6 C2 (Q = 0.707 with G3 = 3 G4)
* C1: 180 units, 225 pF
XC1a n1p n1n sky130_fd_pr__cap_mim_m3_1 w=25 l=25 m=90
XC1b n1n n1p sky130_fd_pr__cap_mim_m3_1 w=25 l=25 m=90
* C2: 22 units, 27.5 pF, plus 5 pF from the 10 pF-per-side load and 2 pF from the cm2 pair
XC2a vop von sky130_fd_pr__cap_mim_m3_1 w=25 l=25 m=11
XC2b von vop sky130_fd_pr__cap_mim_m3_1 w=25 l=25 m=11

* COMMON-MODE COMPENSATION
* Miller caps from each sensing cell's cm node to both outputs of its node, in units of at most
* 30 um a side (the kit's MIM limit) with the areas of the first cut's 64, 45 and 50 um squares
XCM1p cm1 n1p sky130_fd_pr__cap_mim_m3_1 w=28.6 l=28.6 m=5
XCM1n cm1 n1n sky130_fd_pr__cap_mim_m3_1 w=28.6 l=28.6 m=5
XCM2p cm2 vop sky130_fd_pr__cap_mim_m3_1 w=26 l=26 m=3
XCM2n cm2 von sky130_fd_pr__cap_mim_m3_1 w=26 l=26 m=3
XCMMp cmm vsp sky130_fd_pr__cap_mim_m3_1 w=25 l=25 m=4
XCMMn cmm vsn sky130_fd_pr__cap_mim_m3_1 w=25 l=25 m=4
.ends lpf
