bridge_afe stb: ota_fc closed by rfb as in the chain, DM and CM loop gain
* The amplifier as in the chain, chop_in and chop_out in phase A: the bridge's 175 ohm a side
* plus ~60 ohm of chop_in Ron as 235 ohm from vdd/2, rfb, ota_fc wired inverting
* (vgp -> vin, vgn -> vip, outp -> vop, outn -> von), each output loaded by 1 pF for chop_out
* and the G1 gates. ibias: an ideal 10 uA sink (bias_dac's ibias_ota); vcm: vdd/2.
*
* DM loop: Tian's method (Middlebrook's general voltage + current injection) at the OTA output
* pins, injected antisymmetrically; the CMFB senses the pins on the OTA side of the break and
* does not respond to DM, so the break cuts the whole DM loop.
*   Tv = -vx/vy with voltage injection, Ti = -ix/iy with current injection,
*   T = (Tv Ti - 1)/(Tv + Ti + 2).
* CM loop: the CMFB senses the output pins inside the cell, so no pin-level break cuts it.
* Its reference input vcm enters the CMFB's two pairs exactly where the output CM does, with
* the opposite sign, so the CM transfer from vcm is H = T/(1 + T) and T = H/(1 - H): the
* return ratio injected at the CMFB reference. (Checked against Tian's method at an internal
* break of a copy of the cell: same PM within 1 deg.)

vdd vdd 0 {vdd}
* CMFB reference; ac stimulus for the CM run only
vcm vcm 0 dc {vdd/2} ac {acm}
* bridge common mode (the bridge is excited from the supply: vdd/2)
vbr br 0 {vdd/2}
ib ibias 0 10u
.param adm=0 aim=0 acm=0

* bridge source 175 ohm + chop_in Ron ~60 ohm, per side
rsp br ip 235
rsn br in 235
xr 0 ip in vgp vgn outp outn rfb
xo vdd 0 vgn vgp dp dn vcm ibias ota_fc

* break at the OTA pins: x side dp/dn (OTA), y side outp/outn (rfb and load)
vxp dp mp dc 0
vxn dn mn dc 0
vyp outp mp dc 0 ac {adm}
vyn outn mn dc 0 ac {-adm}
iip 0 mp dc 0 ac {aim}
iin 0 mn dc 0 ac {-aim}

* chop_out and G1 gate load, per side
clp outp 0 1p
cln outn 0 1p

.control
set num_threads=1
* run 1: DM voltage injection
alterparam adm=1
reset
ac dec 40 10k 2G
* run 2: DM current injection
alterparam adm=0
alterparam aim=1
reset
ac dec 40 10k 2G
* run 3: CM, ac on the CMFB reference
alterparam aim=0
alterparam acm=1
reset
ac dec 40 10k 2G
let tv = -(ac1.v(dp)-ac1.v(dn))/(ac1.v(outp)-ac1.v(outn))
let ti = (ac2.i(vxp)-ac2.i(vxn))/(ac2.i(vyp)-ac2.i(vyn))
let tdm = (tv*ti-1)/(tv+ti+2)
let hcm = (v(dp)+v(dn))/(2*v(vcm))
let tcm = hcm/(1-hcm)
let dm_db = db(tdm)
let dm_ph = 180/pi*cph(tdm)
let cm_db = db(tcm)
let cm_ph = 180/pi*cph(tcm)
meas ac ugf_dm when dm_db=0 fall=1
meas ac ph_dm find dm_ph at=ugf_dm
meas ac ugf_cm when cm_db=0 fall=1
meas ac ph_cm find cm_ph at=ugf_cm
let pm_dm = 180 + ph_dm
let pm_cm = 180 + ph_cm
let ugf_dm_mhz = ugf_dm/1e6
let ugf_cm_mhz = ugf_cm/1e6
echo "pm_dm_deg = $&pm_dm"
echo "pm_cm_deg = $&pm_cm"
echo "ugf_dm_mhz = $&ugf_dm_mhz"
echo "ugf_cm_mhz = $&ugf_cm_mhz"
.endc
.end
