* The step transient shared by the step and overload decks, which set drarm and the rest.
* The chain settles from its operating point for 60 us, the arm steps at tstep = 60 us, and
* the record runs 210 us past it, so that a chain not settled 200 us after the step fails.
* A 100 us start gave the same gain (within 0.001) and settling time at the five corners.
* step_post.py reads step_out.txt and the printed dvoc_mv and tstep_us.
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
