.include benches/iref.inc
.include benches/trim_word.inc
Xdac vdd 0 iref trim4 trim3 trim2 trim1 trim0 itune itail1 itail2 itail3 itail4 itail5 iv ibias_ota vcm bias_dac
* ibias_ota feeds the OTA in the chain; a diode-connected PMOS stands in for its input here
Xpota ibias_ota ibias_ota vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Ecm cmi 0 vdd 0 0.5
Ep sp cmi vd 0 0.5
En sn cmi vd 0 -0.5
Rsp sp vip {rsrc}
Rsn sn vin {rsrc}
Xlpf vdd 0 vip vin outp outn vcm itune itail1 itail2 itail3 itail4 itail5 iv lpf
Clp outp 0 10p
Cln outn 0 10p
