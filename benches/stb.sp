stb: ota_fc closed by rfb as in the chain and loaded by its next stage, DM and CM loop gains

vdd vdd 0 {vdd}
.param adm=0 aim=0 acm=0 code=16
* bridge common mode (the bridge is excited from the supply: vdd/2)
vbr br 0 {vdd/2}

.include benches/leaves.inc

* bias_dac as in the chain: the 1 uA PTAT reference, code 16, ibias_ota and vcm for the OTA,
* the tail currents, itune, iv and vcm for lpf
Biref 0 iref I = 1u*(temper + 273.15)/300.15
Riref iref 0 50meg
.include benches/trim_word.inc
Xdac vdd 0 iref trim4 trim3 trim2 trim1 trim0 itune itail1 itail2 itail3 itail4 itail5 iv ibias vcmd bias_dac
* the OTA's CMFB reference is bias_dac's vcm; ac stimulus for the CM run only
vcm vcm vcmd dc 0 ac {acm}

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

* the next stage as in cells/bridge_afe.spice: chop_out held in phase A (clk high, chop_en
* high) into lpf, 10 pF on each filter output, and the top level's wire load estimates (a copy,
* kept in step by tests/test_stb_wires.py)
vclk clk 0 {vdd}
vclkb clkb 0 0
ven chop_en 0 {vdd}
Xcout vdd 0 clk clkb chop_en outp outn cop con chop_out
Xlpf vdd 0 con cop fop fon vcmd itune itail1 itail2 itail3 itail4 itail5 iv lpf
Clp fop 0 10p
Cln fon 0 10p
Cw_cip ip 0 30f
Cw_cin in 0 30f
Cw_vgp vgp 0 20f
Cw_vgn vgn 0 20f
Cw_aop outp 0 50f
Cw_aon outn 0 50f
Cw_cop cop 0 60f
Cw_con con 0 60f
Cw_vcm vcmd 0 100f
Cw_bias ibias 0 50f
Cw_itn itune 0 60f
Cw_iv iv 0 60f
Cw_it1 itail1 0 60f
Cw_it2 itail2 0 60f
Cw_it3 itail3 0 60f
Cw_it4 itail4 0 60f
Cw_it5 itail5 0 60f

* KLU: the same margins as the default solver on the drawn filter, in about 60% of the time
.options klu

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
* first 0 dB fall of each loop gain, interpolated in log f; phase interpolated the same way
let lf = log10(frequency)
let ndm = 0
let ncm = 0
let k = 1
let np = length(lf)
while k < np
  if ndm = 0
    if dm_db[k-1] > 0
      if dm_db[k] <= 0
        let w = dm_db[k-1]/(dm_db[k-1]-dm_db[k])
        let ugf_dm_mhz = 10^(lf[k-1]+w*(lf[k]-lf[k-1]))/1e6
        let pm_dm_deg = 180 + dm_ph[k-1] + w*(dm_ph[k]-dm_ph[k-1])
        let ndm = 1
      end
    end
  end
  if ncm = 0
    if cm_db[k-1] > 0
      if cm_db[k] <= 0
        let w = cm_db[k-1]/(cm_db[k-1]-cm_db[k])
        let ugf_cm_mhz = 10^(lf[k-1]+w*(lf[k]-lf[k-1]))/1e6
        let pm_cm_deg = 180 + cm_ph[k-1] + w*(cm_ph[k]-cm_ph[k-1])
        let ncm = 1
      end
    end
  end
  let k = k + 1
end
if ndm = 0
  echo "stb: DM loop gain has no 0 dB crossing"
  quit 1
end
if ncm = 0
  echo "stb: CM loop gain has no 0 dB crossing"
  quit 1
end
* cph unwraps from the lowest frequency: bring each margin back into (-180, 180]
while pm_dm_deg > 180
  let pm_dm_deg = pm_dm_deg - 360
end
while pm_dm_deg <= -180
  let pm_dm_deg = pm_dm_deg + 360
end
while pm_cm_deg > 180
  let pm_cm_deg = pm_cm_deg - 360
end
while pm_cm_deg <= -180
  let pm_cm_deg = pm_cm_deg + 360
end
echo "pm_dm_deg = $&pm_dm_deg"
echo "pm_cm_deg = $&pm_cm_deg"
echo "ugf_dm_mhz = $&ugf_dm_mhz"
echo "ugf_cm_mhz = $&ugf_cm_mhz"
.endc
.end
