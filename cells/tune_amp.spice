.subckt tune_amp vdd vss vcm iv itune vrp vrn vsp vsn vtune

* --- I(N) references -------------------------------------------------------------------------
* pin diode at itune, 2 unit devices (PMOS-lvt W=1 L=4, the gm_cell unit)
XPI   itune itune vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2
* I(N)/2 sourced into vsn (1 unit): half of I(N) against half of Vref, so that the master
* works at Vref ~ 89 mV, where its large-signal G is within 0.3% of its small-signal G at every
* corner (at 178 mV the cell's cubic term put it 0.3% over at -40 C and 2.5% over at 105 C, ss:
* the slaves then ran 2.2% apart over temperature); vsn sits at vcm, Vsd ~ 0.8 V
XPS   vsn   itune vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* I(N) copy into the NMOS reference diode (2 units of NMOS W=2 L=4)
XPN   nr    itune vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2
XND   nr    nr    vss  vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2
* I(N)/2 sunk from vsp (1 unit)
XNS   vsp   nr    vss  vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* --- Vref: R_v in two halves about the midpoint vm ---------------------------------------------
* res_high_po w=0.69 (matched halves): 2 x 46.75 um ~ 2 x 22 kOhm, R_v ~ 44 kOhm. bias_dac sinks
* iv as a PTAT voltage (43 mV at 27 C) over a third such half, so Vref ~ 87 mV at 27 C at every
* res corner and PTAT like I(N): G = (I(N)/2)/Vref holds over temperature; fc(16) ~ 11.6 kHz at tt
XRVA vrp vm vss sky130_fd_pr__res_high_po w=0.69 l=46.75
XRVB vm vrn vss sky130_fd_pr__res_high_po w=0.69 l=46.75
* short tail segment from vrn to the DAC sink pin, so that vrn and iv are distinct ports
XRX vrn iv vss sky130_fd_pr__res_high_po w=0.69 l=3
* PMOS feeding vrp with iv (gate from the level OTA): 24 units at 2 uA for gm ~ 24 uS, which puts
* the Miller capacitor's right-half-plane zero at 4x the loop's crossover or more
XMT   vrp   gd    vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=24
* level OTA: NMOS-lvt pair (vm on the diode side: vm up -> gd up -> less current into vrp), L = 4
* for a smaller gm and more gain; loads one gm_cell unit each
XA1   da    vm    ta   vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XA2   gd    vcm   ta   vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XAL1  da    da    vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XAL2  gd    da    vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* its tail, I(N)/2 (one unit): gm ~ 3.6 uS at N = 16
XAT   ta    nr    vss  vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Miller compensation of the level loop (gd -> vrp), MIM 2028 um^2, 4 pF: crossover gm/(2 pi C)
* ~ 140 kHz at N = 16, well under the pole at vrp (the master's inputs and R_v); three 26 um units,
* the kit's MIM being at most 30 um a side
XCM gd vrp sky130_fd_pr__cap_mim_m3_1 w=26 l=26 m=3

* --- tuning OTA: vtune = A (vsp - vsn) -----------------------------------------------------------
* R_L across the master's outputs: 250 kOhm (1 MOhm left 57 deg at ss_cold, N = 31; 500 kOhm
* 57 deg at ss_cold, N = 16, with the cells' follower pole): the error current I(N) - G*Vref
* over it; its pole with the master's output capacitance is the second one
XRL1 vsp rlm vss sky130_fd_pr__res_high_po w=0.35 l=135
XRL2 rlm vsn vss sky130_fd_pr__res_high_po w=0.35 l=135
* NMOS-lvt pair, vsp on the diode side: vtune = A (vsp - vsn). vtune is the gate of the cells'
* follower-current PMOS sources, so vtune up -> less follower current -> smaller G.
* L = 8 for gain (A ~ 140, twice the first cut's L = 2/4): the OTA's systematic offset,
* (vtune - v(db))/A across R_L, is a current error of the master that moves with temperature
* (the first cut's 1.8 mV at ss, -40 C was 1.3% of the master's current, 0.2% at 105 C).
* Loads W/L 1/4 as in the first cut, L = 8: db sits 0.04-0.13 V under vtune (a 16/8 copy of the
* cells' follower source tracked at 27 C but left 0.37 V at -40 C, and 1/16 0.4 V everywhere)
XB1   db    vsp   tb   vss sky130_fd_pr__nfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XB2   vtune vsn   tb   vss sky130_fd_pr__nfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBL1  db    db    vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBL2  vtune db    vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
* its tail, I(N) (two NMOS units): gm ~ 20 uS at N = 16, twice the first cut's, so that the loop's
* crossover stays where it was with half the injected current and half of Vref
XBT   tb    nr    vss  vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2
* integrating capacitor at vtune: PMOS-lvt gate capacitor to vdd, inverted whenever the cells'
* PMOS-lvt follower sources conduct (the same Vsg), and vtune then rides on vdd like the gates it
* drives; about 10 pF (1200 um^2): the loop's dominant pole; 5 pF left 49 deg at ss_cold with
* the first filter, 60.2 deg with the second-phase one (stb_lpf)
XCC vdd vtune vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=12
.ends tune_amp
