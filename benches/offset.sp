offset: residual input offset of the chopped amplifier (row offset, mismatch samples)
* Balanced bridge, chain chopping at code 16, clk at the duty limit of its port: high for
* 50.3% of the period (the clk port asks for 50 +- 0.3%). The demodulated differential
* voltage after chop_out, averaged over whole clock periods and divided by 24.5, is the
* residual input offset (vos_uv). The same at outp - outn is vos_chain_uv, which adds the
* filter's own unchopped offset (reported, not in a row).
.param drarm = 0 tstep = 1 tedge = 1u duty = 0.503 chop = 1 code = 16
Vdd vdd 0 {vdd}
Vbr vbr 0 {vdd}
.include benches/chain_fixture.inc
.options method=gear klu
.save v(xdut.cop) v(xdut.con) v(outp) v(outn)
.control
set num_threads=1
tran 100n 80u 0 100n
* lpf takes chop_out's outputs crossed: its input is con - cop
let vdm = v(xdut.con) - v(xdut.cop)
let vdo = v(outp) - v(outn)
meas tran vdemod avg vdm from=20u to=80u
meas tran vout avg vdo from=60u to=80u
let vos = vdemod / 24.5 * 1e6
let vosc = vout / 24.5 * 1e6
echo "vos_uv = $&vos"
echo "vos_chain_uv = $&vosc"
.endc
.end
