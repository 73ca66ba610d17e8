ripple: chopping ripple at the output (row ripple, mismatch samples)
* Balanced bridge, chain chopping at code 16: the peak-to-peak of outp - outn over ten clock
* periods from 100 us. The filter settles from its operating point with a 22 us envelope, so
* what is left of that start adds a few tenths of a mV at most, and only upward. The ripple is the OTA's chopped offset
* (times 25.5, a 200 kHz square wave) left over by the filter, so it needs mismatch samples.
.param drarm = 0 tstep = 1 tedge = 1u duty = 0.5 chop = 1 code = 16
Vdd vdd 0 {vdd}
Vbr vbr 0 {vdd}
.include benches/chain_fixture.inc
.options method=gear klu
.save v(outp) v(outn)
.control
set num_threads=1
tran 100n 150u 0 100n
let vdo = v(outp) - v(outn)
meas tran vmax max vdo from=100u to=150u
meas tran vmin min vdo from=100u to=150u
let pp = (vmax - vmin) * 1e3
echo "ripple_mvpp = $&pp"
.endc
.end
