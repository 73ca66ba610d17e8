.subckt bridge_afe vdd vss inp inn outp outn clk clkb chop_en iref trim4 trim3 trim2 trim1 trim0
Xdac vdd vss iref trim4 trim3 trim2 trim1 trim0 itune itail1 itail2 itail3 itail4 itail5 iv ibias_ota vcm bias_dac
Xcin vdd vss clk clkb chop_en inp inn cip cin chop_in
Xrfb vss cip cin vgp vgn aop aon rfb
* the feedback returns from aop to vgp, so vgp is the OTA's inverting input for aop
Xota vdd vss vgn vgp aop aon vcm ibias_ota ota_fc
Xcout vdd vss clk clkb chop_en aop aon cop con chop_out
Xlpf vdd vss con cop outp outn vcm itune itail1 itail2 itail3 itail4 itail5 iv lpf
* wire load estimates between blocks (not drawn yet): ~0.1 fF/um of metal2 over the routes
Cw_cip cip vss 30f    $ wire load estimate: chop_in to rfb, ~100 um
Cw_cin cin vss 30f    $ wire load estimate: chop_in to rfb, ~100 um
Cw_vgp vgp vss 20f    $ wire load estimate: rfb to OTA input, ~60 um, kept short (noise, pole)
Cw_vgn vgn vss 20f    $ wire load estimate: rfb to OTA input, ~60 um
Cw_aop aop vss 50f    $ wire load estimate: OTA output to rfb and chop_out, ~150 um
Cw_aon aon vss 50f    $ wire load estimate: OTA output to rfb and chop_out, ~150 um
Cw_cop cop vss 60f    $ wire load estimate: chop_out to lpf G1, ~200 um
Cw_con con vss 60f    $ wire load estimate: chop_out to lpf G1, ~200 um
Cw_vcm vcm vss 100f   $ wire load estimate: vcm to OTA and filter, ~400 um
Cw_bias ibias_ota vss 50f  $ wire load estimate: bias_dac to OTA
Cw_itn itune vss 60f  $ wire load estimate: bias_dac to lpf
Cw_iv iv vss 60f      $ wire load estimate: bias_dac to lpf
Cw_it1 itail1 vss 60f $ wire load estimate: bias_dac to lpf
Cw_it2 itail2 vss 60f $ wire load estimate: bias_dac to lpf
Cw_it3 itail3 vss 60f $ wire load estimate: bias_dac to lpf
Cw_it4 itail4 vss 60f $ wire load estimate: bias_dac to lpf
Cw_it5 itail5 vss 60f $ wire load estimate: bias_dac to lpf
.ends bridge_afe
