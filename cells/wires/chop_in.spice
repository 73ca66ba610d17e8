Cw_pha  pha  vss 30f  $ wire load estimate: gate line along two 180 um NMOS
Cw_pham pham vss 30f  $ wire load estimate: gate line along two 200 um PMOS
Cw_phb  phb  vss 30f  $ wire load estimate
Cw_phbm phbm vss 30f  $ wire load estimate
Cw_inp  inp  vss 15f  $ wire load estimate: crossing to two gates
Cw_inn  inn  vss 15f  $ wire load estimate
Cw_outp outp vss 15f  $ wire load estimate
Cw_outn outn vss 15f  $ wire load estimate
Cw_clk  clk  vss 5f   $ wire load estimate
Cw_clkb clkb vss 5f   $ wire load estimate
