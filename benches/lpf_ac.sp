* lpf_ac: block bench of the Gm-C filter, .ac response: H(0), fc, Q at code nc
* Not a sign-off bench. Run from the project root: ngspice -b benches/lpf_ac.sp
* (corner: edit the header line; code: .param nc). Bias currents are ideal bench sinks,
* I(N) = 20 nA (16 + N), iv = 2 uA; the input comes through chop_out's 2 kOhm; 10 pF per output.
.include build/hdr/tt.spice
.include cells/gm_cell.spice
.include cells/tune_amp.spice
.include cells/lpf.spice
.param iu=20n nc=16
Vdd vdd 0 {vdd}
Vcm vcm 0 {vdd/2}
Iiv iv 0 {100*iu}
Iit itune 0 {iu*(16+nc)}
I1 t1 0 {iu*(16+nc)}
I2 t2 0 {iu*(16+nc)}
I3 t3 0 {iu*(16+nc)}
I4 t4 0 {iu*(16+nc)}
I5 t5 0 {iu*(16+nc)}
Vi vid 0 0 ac 1
Ep ip vcm vid 0 0.5
En in vcm vid 0 -0.5
Rsp ip vip 2k
Rsn in vin 2k
XL vdd 0 vip vin vop von vcm itune t1 t2 t3 t4 t5 iv lpf
Clp vop 0 10p
Cln von 0 10p
.control
set num_threads=1
op
let vt = v(xl.vtune)
let vref = 1000*(v(xl.vrp)-v(xl.vrn))
let ocm = 1000*((v(vop)+v(von))/2-v(vcm))
let idd = -1e6*i(vdd)
echo "vtune_v = $&vt"
echo "vref_mv = $&vref"
echo "out_cm_err_mv = $&ocm"
echo "idd_ua = $&idd"
ac dec 100 10 1meg
let h = v(vop)-v(von)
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
