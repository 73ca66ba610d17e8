ripple: chopping ripple at the output (row ripple, mismatch samples)
* Balanced bridge, chain chopping at code 16; after the filter has settled, the peak-to-peak
* of outp - outn over the last ten clock periods. The ripple is the OTA's chopped offset
* (times 25.5, a 200 kHz square wave) left over by the filter, so it needs mismatch samples.
.param drarm = 0 tstep = 1 tedge = 1u duty = 0.5 chop = 1 code = 16
Vdd vdd 0 {vdd}
Vbr vbr 0 {vdd}
.include benches/chain_fixture.inc
.options method=gear
.save v(outp) v(outn)
.control
set num_threads=1
tran 100n 200u 0 100n
let vdo = v(outp) - v(outn)
meas tran vmax max vdo from=150u to=200u
meas tran vmin min vdo from=150u to=200u
let pp = (vmax - vmin) * 1e3
echo "ripple_mvpp = $&pp"
.endc
.end
