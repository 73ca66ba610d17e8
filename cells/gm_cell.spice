.subckt gm_cell vdd vss vip vin vop von vcm vtune ibias cmc cmo k=1
* k: width factor. Every width, every resistor's conductance and I(N) at ibias scale by k, so
* the voltages stay put and G, go and the noise current scale by k (G1 and G3 of lpf)

* BIAS
* pin diode (m: a bias reference, its mismatch only scales the cell)
XMPB  ibias ibias vdd  vdd sky130_fd_pr__pfet_01v8_lvt w={9*k} l=12 ad={2.61*k} as={2.61*k} pd={18*k+0.58} ps={18*k+0.58} m=2
XMPN  nb    ibias vdd  vdd sky130_fd_pr__pfet_01v8_lvt w={9*k} l=12 ad={2.61*k} as={2.61*k} pd={18*k+0.58} ps={18*k+0.58}
* NMOS reference at I(N)/2: the tail unit, degeneration included, so the tails copy it by count
XRNB  nnb   vss   vss sky130_fd_pr__res_high_po w=0.35 l={86/k}
XMNB  nb    nb    nnb  vss sky130_fd_pr__nfet_01v8 w={10*k} l=20 ad={2.9*k} as={2.9*k} pd={20*k+0.58} ps={20*k+0.58}

* INPUT PAIR
* self-cascoded NMOS-lvt, one gate over two channels; each side in its own p-well on its source.
* Upper 48x the lower's W/L so the lower one saturates; 40/18 keeps x1 low enough for the upper
* one to stay saturated at full scale, where its drain falls as its gate rises
XM1   von   vip   x1   s1  sky130_fd_pr__nfet_01v8_lvt w={320*k} l=3 nf={16*k} ad={46.4*k} as={49.3*k} pd={324.6*k} ps={345*k}
XM1B  x1    vip   s1   s1  sky130_fd_pr__nfet_01v8_lvt w={40*k} l=18 ad={11.6*k} as={11.6*k} pd={80*k+0.58} ps={80*k+0.58}
XM2   vop   vin   x2   s2  sky130_fd_pr__nfet_01v8_lvt w={320*k} l=3 nf={16*k} ad={46.4*k} as={49.3*k} pd={324.6*k} ps={345*k}
XM2B  x2    vin   s2   s2  sky130_fd_pr__nfet_01v8_lvt w={40*k} l=18 ad={11.6*k} as={11.6*k} pd={80*k+0.58} ps={80*k+0.58}

* DEGENERATION
* triode, about 280 kOhm / k at N = 16, in a p-well on the sources' common mode sm. m = mult
* copies of the one-wide device: a width of k moves its threshold by the narrow-width effect, and
* G3/G2 with it by 8% over temperature (fc drift 17.7% against 12.8% at ff)
XMR   s1    vg    s2   sm  sky130_fd_pr__nfet_01v8_lvt w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={k} mult={k}
* linear midpoint of s1 and s2, 0.93 MOhm / k a half (a triode midpoint would compress G)
XRPa  s1    sm    vss sky130_fd_pr__res_high_po w=0.35 l={1000/k}
XRPb  sm    s2    vss sky130_fd_pr__res_high_po w=0.35 l={1000/k}
* gate drive vg = v(sm) + Vsg: a PMOS-lvt follower in its own n-well, so G ignores the input CM
* m = mult copies, as the triode: its Vsg sets the triode's overdrive
XMF   vss   sm    vg   vg  sky130_fd_pr__pfet_01v8_lvt w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58 m={k} mult={k}
* follower current from vtune (5:1 in W/L to the follower: vtune 0.93-1.63 V)
XMI   vg    vtune vdd  vdd sky130_fd_pr__pfet_01v8_lvt w={16*k} l=8 ad={4.64*k} as={4.64*k} pd={32*k+0.58} ps={32*k+0.58}

* TAILS
* 4 x I(N) a side in 8 degenerated units on one source node (m = mult = 8: their summed mismatch
* is the cell's offset); 10/20 for flicker at the 8/16 unit's W/L and headroom
XRT1  nt1  vss   vss sky130_fd_pr__res_high_po w=0.35 l={86/k} m=8 mult=8
XMT1  s1   nb    nt1 vss sky130_fd_pr__nfet_01v8 w={10*k} l=20 ad={2.9*k} as={2.9*k} pd={20*k+0.58} ps={20*k+0.58} m=8 mult=8
XRT2  nt2  vss   vss sky130_fd_pr__res_high_po w=0.35 l={86/k} m=8 mult=8
XMT2  s2   nb    nt2 vss sky130_fd_pr__nfet_01v8 w={10*k} l=20 ad={2.9*k} as={2.9*k} pd={20*k+0.58} ps={20*k+0.58} m=8 mult=8

* LOADS
* 8 degenerated units a side on one source node, copying the sense diode; 9/12 for a low Vdsat
* (0.19 V at ss_hot, N = 31)
XRL1  vdd  pl1   vss sky130_fd_pr__res_high_po w=0.35 l={172/k} m=8 mult=8
XML1  dl1  cmc   pl1 vdd sky130_fd_pr__pfet_01v8_lvt w={9*k} l=12 ad={2.61*k} as={2.61*k} pd={18*k+0.58} ps={18*k+0.58} m=8 mult=8
XRL2  vdd  pl2   vss sky130_fd_pr__res_high_po w=0.35 l={172/k} m=8 mult=8
XML2  dl2  cmc   pl2 vdd sky130_fd_pr__pfet_01v8_lvt w={9*k} l=12 ad={2.61*k} as={2.61*k} pd={18*k+0.58} ps={18*k+0.58} m=8 mult=8
* cascodes in their own n-wells (body = source: no body-effect rise of Vsg); 32/4 for gm/gds ~ 75
XMC1  vop   vbc   dl1  dl1 sky130_fd_pr__pfet_01v8_lvt w={32*k} l=4 nf={16*k} ad={4.64*k} as={5.22*k} pd={36.6*k} ps={41.2*k}
XMC2  von   vbc   dl2  dl2 sky130_fd_pr__pfet_01v8_lvt w={32*k} l=4 nf={16*k} ad={4.64*k} as={5.22*k} pd={36.6*k} ps={41.2*k}
* cascode bias: two stacked channels at I(N)/2, undegenerated so that vbc tracks the loads;
* 1/6.5 each leaves the cascodes 0.34 V at ss_hot, N = 31
XMBC  bm    vbc   vdd  vdd sky130_fd_pr__pfet_01v8_lvt w={k} l=6.5 ad={0.29*k} as={0.29*k} pd={2*k+0.58} ps={2*k+0.58}
XMBC2 vbc   vbc   bm   vdd sky130_fd_pr__pfet_01v8_lvt w={k} l=6.5 ad={0.29*k} as={0.29*k} pd={2*k+0.58} ps={2*k+0.58}
XRBCN nbcn  vss   vss sky130_fd_pr__res_high_po w=0.35 l={86/k}
XMBCN vbc   nb    nbcn vss sky130_fd_pr__nfet_01v8 w={10*k} l=20 ad={2.9*k} as={2.9*k} pd={20*k+0.58} ps={20*k+0.58}

* OUTPUT COMMON-MODE SENSE
* pairs (vop, vcm) and (von, vcm) into the diode cmo; I(N)/2 tails
XS1   sa    vop   ts1  vss sky130_fd_pr__nfet_01v8_lvt w={k} l=4 ad={0.29*k} as={0.29*k} pd={2*k+0.58} ps={2*k+0.58}
XS2   cmo   vcm   ts1  vss sky130_fd_pr__nfet_01v8_lvt w={k} l=4 ad={0.29*k} as={0.29*k} pd={2*k+0.58} ps={2*k+0.58}
XS3   sa    von   ts2  vss sky130_fd_pr__nfet_01v8_lvt w={k} l=4 ad={0.29*k} as={0.29*k} pd={2*k+0.58} ps={2*k+0.58}
XS4   cmo   vcm   ts2  vss sky130_fd_pr__nfet_01v8_lvt w={k} l=4 ad={0.29*k} as={0.29*k} pd={2*k+0.58} ps={2*k+0.58}
XRST1 nst1  vss   vss sky130_fd_pr__res_high_po w=0.35 l={86/k}
XST1  ts1   nb    nst1 vss sky130_fd_pr__nfet_01v8 w={10*k} l=20 ad={2.9*k} as={2.9*k} pd={20*k+0.58} ps={20*k+0.58}
XRST2 nst2  vss   vss sky130_fd_pr__res_high_po w=0.35 l={86/k}
XST2  ts2   nb    nst2 vss sky130_fd_pr__nfet_01v8 w={10*k} l=20 ad={2.9*k} as={2.9*k} pd={20*k+0.58} ps={20*k+0.58}
* sense diodes: the load unit, degeneration included, so the loads copy cmo by count
XRDB  vdd   pdb   vss sky130_fd_pr__res_high_po w=0.35 l={172/k}
XMDB  cmo   cmo   pdb  vdd sky130_fd_pr__pfet_01v8_lvt w={9*k} l=12 ad={2.61*k} as={2.61*k} pd={18*k+0.58} ps={18*k+0.58}
XRDA  vdd   pda   vss sky130_fd_pr__res_high_po w=0.35 l={172/k}
XMDA  sa    sa    pda  vdd sky130_fd_pr__pfet_01v8_lvt w={9*k} l=12 ad={2.61*k} as={2.61*k} pd={18*k+0.58} ps={18*k+0.58}
.ends gm_cell
