ota_ol: ota_fc loaded by rfb, open-loop gain, offset and input noise

* separate supplies so that each copy's current reads alone
vdd vdd 0 {vdd}
vdd2 vdd2 0 {vdd}
vcm vcm 0 {vdd/2}
vbr br 0 {vdd/2}
Bib1 ib1 0 I = 10u*(temper + 273.15)/300.15
Bib2 ib2 0 I = 10u*(temper + 273.15)/300.15

* ---- 1) chain-loaded copy
vdm vd 0 dc 0 ac 1
ebp brp br vd 0 0.5
ebn brn br vd 0 -0.5
rsp brp ip 235
rsn brn in 235
xr 0 ip in vgp vgn outp outn rfb
xo vdd 0 vgn vgp outp outn vcm ib1 ota_fc
clp outp 0 1p
cln outn 0 1p

* ---- 2) OTA alone, DC-closed through inductors
xn vdd2 0 ap an op2 on2 vcm ib2 ota_fc
eap ap0 vcm on2 op2 0.5
ean an0 vcm op2 on2 0.5
lfp ap0 ap 1e9
lfn an0 an 1e9
cip ap s 1
cin an 0 1
vsig s 0 dc 0 ac 1
cl2p op2 0 1p
cl2n on2 0 1p

.control
set num_threads=1
op
let vos_mv = 1000*(v(op2)-v(on2))
let cm_err_mv = 1000*((v(outp)+v(outn))/2 - v(vcm))
let idd_ua = -1e6*i(vdd2)
echo "vos_mv = $&vos_mv"
echo "out_cm_err_mv = $&cm_err_mv"
echo "idd_ota_ua = $&idd_ua"
ac lin 1 10 10
let a_db = db((v(outp)-v(outn))/(v(vgn)-v(vgp)))
let acl_m = mag(v(outp)-v(outn))
echo "dc_gain_db = $&a_db"
echo "closed_loop_gain = $&acl_m"
noise v(op2,on2) vsig lin 1 1e3 1e3
setplot noise1
let vn1 = 1e9*inoise_spectrum
noise v(op2,on2) vsig lin 1 1e4 1e4
setplot noise2
let vn2 = 1e9*inoise_spectrum
noise v(op2,on2) vsig lin 1 2e5 2e5
setplot noise3
let vn3 = 1e9*inoise_spectrum
echo "vn_1k_nv = $&noise1.vn1"
echo "vn_10k_nv = $&noise2.vn2"
echo "vn_200k_nv = $&noise3.vn3"
.endc
.end
