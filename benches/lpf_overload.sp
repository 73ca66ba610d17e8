lpf_overload: G1 with full scale plus the chopped OTA offset (design review R2; make overload)
.param code = 0 rsrc = 2k
Vdd vdd 0 {vdd}
.include benches/lpf_fixture.inc
Vdc vd1 0 DC 0.245
Vsq vd vd1 PULSE(-0.128 0.128 0 2n 2n 2.498u 5u)
.options method=gear
.save v(outp) v(outn)
.control
set num_threads=1
tran 20n 400u 0 20n
let vdo = v(outp) - v(outn)
meas tran vo avg vdo from=300u to=400u
let err = (vo / 0.245 - 1) * 100
echo "h_fs_err_pct = $&err"
.endc
.end
