lpf_ac: block bench of the Gm-C filter, .ac response: H(0), fc, Q at code N
.param code = 16 rsrc = 2k
Vdd vdd 0 {vdd}
Vi vd 0 DC 0 AC 1
.include benches/lpf_fixture.inc
.control
set num_threads=1
op
let vt = v(xlpf.vtune)
let vref = 1000*(v(xlpf.vrp)-v(xlpf.vrn))
let ocm = 1000*((v(outp)+v(outn))/2-v(vcm))
let idd = -1e6*i(vdd)
echo "vtune_v = $&vt"
echo "vref_mv = $&vref"
echo "out_cm_err_mv = $&ocm"
echo "idd_ua = $&idd"
ac dec 100 10 1meg
let h = v(outp)-v(outn)
let hm = abs(h)
let ph = 180/pi*cph(h)
let hn = hm/hm[0]
meas ac fc when hn=0.70710678 fall=1
meas ac f90 when ph=-90 fall=1
meas ac h90 find hm when ph=-90 fall=1
let h0 = hm[0]
let q = h90/h0
echo "h0 = $&h0"
echo "fc_hz = $&fc"
echo "q = $&q"
.endc
.end
