dac: block bench of bias_dac against the code

biref 0 iref i = 1u*(temper + 273.15)/300.15
vdd vdd 0 {vdd}
vs4 s4 0 0
vs3 s3 0 0
vs2 s2 0 0
vs1 s1 0 0
vs0 s0 0 0
rt4 s4 t4 1k
rt3 s3 t3 1k
rt2 s2 t2 1k
rt1 s1 t1 1k
rt0 s0 t0 1k
vtune itune 0 1.0
vta1 it1 0 1.0
vta2 it2 0 1.0
vta3 it3 0 1.0
vta4 it4 0 1.0
vta5 it5 0 1.0
viv  iv    0 1.0
vota iota  0 1.1
x1 vdd 0 iref t4 t3 t2 t1 t0 itune it1 it2 it3 it4 it5 iv iota vcm bias_dac

.control
set num_threads=1
op
let vddv = v(vdd)
set vddval = "$&vddv"

* ---- code sweep ----
set prev = 0
set smin = 1e9
set smax = -1e9
set mono = 1
set spread_max = 0
set nn = 0
repeat 32
  let b4 = floor($nn/16)
  let b3 = floor($nn/8) - 2*floor($nn/16)
  let b2 = floor($nn/4) - 2*floor($nn/8)
  let b1 = floor($nn/2) - 2*floor($nn/4)
  let b0 = $nn - 2*floor($nn/2)
  let l4 = b4*$vddval
  let l3 = b3*$vddval
  let l2 = b2*$vddval
  let l1 = b1*$vddval
  let l0 = b0*$vddval
  alter vs4 dc = $&l4
  alter vs3 dc = $&l3
  alter vs2 dc = $&l2
  alter vs1 dc = $&l1
  alter vs0 dc = $&l0
  op
  let it = -1e9*i(vtune)
  let ta = -1e9*vector(5)
  let ta[0] = -1e9*i(vta1)/3
  let ta[1] = -1e9*i(vta2)
  let ta[2] = -1e9*i(vta3)/3
  let ta[3] = -1e9*i(vta4)
  let ta[4] = -1e9*i(vta5)
  let sp = 100*(max(vecmax(ta), it) - min(vecmin(ta), it))/it
  if sp > $spread_max
    set spread_max = "$&sp"
  end
  let ideal = 20*(16 + $nn)
  let err = 100*(it/ideal - 1)
  echo "i_na_n$nn = $&it"
  if $nn > 0
    let st = it - $prev
    if st < $smin
      set smin = "$&st"
    end
    if st > $smax
      set smax = "$&st"
    end
    if st <= 0
      set mono = 0
    end
  end
  if $nn = 0
    echo "i0_na = $&it"
    echo "i0_err_pct = $&err"
  end
  if $nn = 16
    echo "i16_na = $&it"
    set i16val = "$&it"
    echo "i16_err_pct = $&err"
    let ivv = -1e9*i(viv)
    let iota = -1e6*i(vota)
    let ratio = it/ivv
    let idd = -1e6*i(vdd)
    echo "iv_na = $&ivv"
    echo "ibias_ota_ua = $&iota"
    echo "itune_over_iv_n16 = $&ratio"
    echo "idd_n16_ua = $&idd"
    let vcmv = v(vcm)
    let vcmerr = 1000*(v(vcm) - $vddval/2)
    echo "vcm_v = $&vcmv"
    echo "vcm_err_mv = $&vcmerr"
  end
  if $nn = 31
    echo "i31_na = $&it"
    echo "i31_err_pct = $&err"
    let itot = -1e6*(i(vdd) + i(vtune) + i(vta1) + i(vta2) + i(vta3) + i(vta4) + i(vta5) + i(viv) + i(vota))
    echo "itotal_n31_ua = $&itot"
  end
  set prev = "$&it"
  let nx = $nn + 1
  set nn = "$&nx"
end
* steps as a percentage of I(16) (nominal Iu/I(16) = 3.125%)
let stmin = 100*$smin/$i16val
let stmax = 100*$smax/$i16val
echo "step_min_na = $smin"
echo "step_max_na = $smax"
echo "step_min_pct = $&stmin"
echo "step_max_pct = $&stmax"
echo "monotonic = $mono"
echo "out_spread_max_pct = $spread_max"

* ---- compliance at N = 31: itune and ibias_ota from 0.1 V up, against their held values ----
dc vtune 0.1 1.6 0.05
meas dc ic03 find i(vtune) at=0.3
meas dc ic10 find i(vtune) at=1.0
meas dc ic16 find i(vtune) at=1.6
let compl_itune_03 = 100*(ic03/ic10 - 1)
let rout_itune_mohm = 1e-6*0.6/abs(ic16 - ic10)
echo "compl_itune_0v3_pct = $&compl_itune_03"
echo "rout_itune_mohm = $&rout_itune_mohm"
dc vota 0.1 1.6 0.05
meas dc io03 find i(vota) at=0.3
meas dc io11 find i(vota) at=1.1
let compl_ota_03 = 100*(io03/io11 - 1)
echo "compl_ibias_ota_0v3_pct = $&compl_ota_03"
.endc
.end
