thd_chain: THD of a 2.5 kHz tone of 16 mV peak to peak through the chopped chain (design review)
.param drarm = 0 tstep = 1 tedge = 1u duty = 0.5 chop = 1 code = 16
Vdd vdd 0 {vdd}
Vbr vbr 0 {vdd}
.include benches/chain_fixture.inc
.include benches/chain_word.inc
.options method=gear klu
.save v(outp) v(outn)
.control
set num_threads=1
* Vsig sits in series with inp, so a tone of -8 mV on it is a bridge signal of +8 mV sin(wt)
alter @Vsig[sin] = [ 0 -8m 2.5k ]
* a 400 us transient operating point where Newton and the steppings fail (ss_cold), as in noise.sp
optran 1 1 1 1u 400u 0
tran 100n 950u 0 100n
wrdata thd_out.txt v(outp)-v(outn)
.endc
.end
