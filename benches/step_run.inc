.param tstep = 60u tedge = 1u duty = 0.5 chop = 1 code = 16
Vdd vdd 0 {vdd}
Vbr vbr 0 {vdd}
.include benches/chain_fixture.inc
Vtstep tstepn 0 {tstep}
.options method=gear klu
.save v(outp) v(outn) v(dvoc) v(tstepn)
.control
set num_threads=1
tran 100n 270u 0 100n
let dv = v(dvoc)[0] * 1e3
echo "dvoc_mv = $&dv"
let tstep_us = v(tstepn)[0] * 1e6
echo "tstep_us = $&tstep_us"
wrdata step_out.txt v(outp)-v(outn)
.endc
