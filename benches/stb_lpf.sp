* stb_lpf: loop gains of the Gm-C filter's feedback loops and of tune_amp's Vref level loop
*
* The lpf is rebuilt here from its leaf cells so that its loops can be broken. Keep its wiring in
* step with cells/lpf.spice.
.param code = 16
Vdd vdd 0 {vdd}
.include benches/iref.inc
.include benches/trim_word.inc
Xdac vdd 0 iref trim4 trim3 trim2 trim1 trim0 itune t1 t2 t3 t4 t5 iv ibias_ota vcm bias_dac
* ibias_ota feeds the OTA in the chain; a diode-connected PMOS stands in for its input here
Xpota ibias_ota ibias_ota vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* input at vcm through the chop_out's 2 kOhm
Rsp vcm vip 2k
Rsn vcm vin 2k
* --- lpf wiring (cells/lpf.spice) with the probes -----------------------------------------------
XG1 vdd 0 vip vin n1p n1n vcm vtl t1 cm1l cmo1 gm_cell k=3
XG3 vdd 0 von vop n1p n1n vcm vtl t3 cm1l cm1d gm_cell k=3
XG4 vdd 0 n1p n1n vop von vcm vtl t4 cm2l cm2d gm_cell
XG2 vdd 0 von vop vop von vcm vtl t2 cm2l cmo2 gm_cell
XGM vdd 0 vrp vrn vsp vsn vcm vtl t5 cmml cmmd gm_cell
XTA vdd 0 vcmt iv itune vrp vrn vsp vsn vtd tune_amp
XC1a n1p n1n sky130_fd_pr__cap_mim_m3_1 w=25 l=25 m=90
XC1b n1n n1p sky130_fd_pr__cap_mim_m3_1 w=25 l=25 m=90
XC2a vop von sky130_fd_pr__cap_mim_m3_1 w=25 l=25 m=11
XC2b von vop sky130_fd_pr__cap_mim_m3_1 w=25 l=25 m=11
XCM1p cm1d n1p sky130_fd_pr__cap_mim_m3_1 w=28.6 l=28.6 m=5
XCM1n cm1d n1n sky130_fd_pr__cap_mim_m3_1 w=28.6 l=28.6 m=5
XCM2p cm2d vop sky130_fd_pr__cap_mim_m3_1 w=26 l=26 m=3
XCM2n cm2d von sky130_fd_pr__cap_mim_m3_1 w=26 l=26 m=3
XCMMp cmmd vsp sky130_fd_pr__cap_mim_m3_1 w=25 l=25 m=4
XCMMn cmmd vsn sky130_fd_pr__cap_mim_m3_1 w=25 l=25 m=4
Cw_n1p n1p 0 50f
Cw_n1n n1n 0 50f
Cw_vt vtl 0 100f
* the 10 pF-per-side load
Clp vop 0 10p
Cln von 0 10p
* probes: Vp from the loaded node l to the driving node d, Ip into d
* node-1 CM
Vp1 cm1l cm1d dc 0 ac 0
Ip1 0 cm1d dc 0 ac 0
* output CM
Vp2 cm2l cm2d dc 0 ac 0
Ip2 0 cm2d dc 0 ac 0
* master CM
Vp3 cmml cmmd dc 0 ac 0
Ip3 0 cmmd dc 0 ac 0
* tuning
Vp4 vtl vtd dc 0 ac 0
Ip4 0 vtd dc 0 ac 0
* Vref level loop. It closes inside tune_amp, so no pin of the cell breaks it. It is driven at
* the level OTA's reference pin instead, and T = H/(1 - H) with H = v(xta.vm)/v(vcmt).
Vp5 vcmt vcm dc 0 ac 0
.control
set num_threads=1
op
set pmmin = 360
foreach k 1 2 3 4
  if $k = 1
    set dn = cm1d
    set ln = cm1l
    set nm = pm_cm1_deg
    set p1 = ac1
  end
  if $k = 2
    set dn = cm2d
    set ln = cm2l
    set nm = pm_cm2_deg
    set p1 = ac3
  end
  if $k = 3
    set dn = cmmd
    set ln = cmml
    set nm = pm_cmm_deg
    set p1 = ac5
  end
  if $k = 4
    set dn = vtd
    set ln = vtl
    set nm = pm_tune_deg
    set p1 = ac7
  end
  alter vp$k ac = 1
  alter ip$k ac = 0
  ac dec 20 1 100meg
  let tv = -v($dn)/v($ln)
  alter vp$k ac = 0
  alter ip$k ac = 1
  ac dec 20 1 100meg
  let iff = -i(vp$k)
  let ti = (1 - iff)/iff
  let tvv = {$p1}.tv
  let t = (tvv*ti - 1)/(tvv + ti + 2)
  let tdb = db(t)
  let ph = 180/pi*cph(t)
  * unity crossing: the loops fall through 0 dB once, so the points above it come first;
  * the phase there is interpolated in dB between the two points either side (no meas:
  * the bench prints only the margins)
  let above = tdb gt 0
  let ku = mean(above)*length(above)
  let ka = ku - 1
  let pmk = 180 + ph[ka] + (ph[ku] - ph[ka])*(0 - tdb[ka])/(tdb[ku] - tdb[ka])
  * cph unwraps: bring the margin back into (-180, 180]
  if pmk > 180
    let pmk = pmk - 360
  end
  echo "$nm = $&pmk"
  if pmk < $pmmin
    set pmmin = $&pmk
  end
  alter ip$k ac = 0
end
echo "pm_min_deg = $pmmin"

* LEVEL LOOP
alter vp5 ac = 1
ac dec 20 1 100meg
let h = v(xta.vm)/v(vcmt)
let t = h/(1 - h)
let tdb = db(t)
let ph = 180/pi*cph(t)
* first 0 dB fall, phase interpolated in dB as above
let found = 0
let k = 1
let np = length(tdb)
while k < np
  if found = 0
    if tdb[k-1] > 0
      if tdb[k] <= 0
        let pm_level_deg = 180 + ph[k-1] + (ph[k] - ph[k-1])*(0 - tdb[k-1])/(tdb[k] - tdb[k-1])
        let found = 1
      end
    end
  end
  let k = k + 1
end
if found = 0
  echo "stb_lpf: level loop gain has no 0 dB crossing"
  quit 1
end
* the level OTA's common-mode gain turns this T over far below crossover (to a sign change at
* 1 Hz at some corners), so the margin is folded both ways
while pm_level_deg > 180
  let pm_level_deg = pm_level_deg - 360
end
while pm_level_deg <= -180
  let pm_level_deg = pm_level_deg + 360
end
echo "pm_level_deg = $&pm_level_deg"
.endc
.end
