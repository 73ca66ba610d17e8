clockstop: the chopper clock stopped for 50 us in a static state, then restarted (make clockstop)
* A 5.00 mV bridge signal (3.911 ohm on one arm at 1.8 V) steps in at 5 us and the chain, chopped
* at code 16, settles for 245 us: the filter's step overshoots by about 4% and comes within 0.1%
* of its final level only after about 200 us at tt. From 250 to 300 us clk and clkb are held in
* one of the four
* states a clock source can leave: state 0 clk low and clkb high, 1 clk high and clkb low,
* 2 both low, 3 both high. Hold and release fall where clkraw is low (multiples of 5 us), with
* 2 ns edges. The record runs 200 us past the restart. clockstop_post.py prints the output
* during the stop and the time after the restart until the output's one-period mean stays
* within 1% of its level before the stop.
.param state = 0
.param drarm = 3.911 tstep = 5u tedge = 1u duty = 0.5 chop = 1 code = 16
Vdd vdd 0 {vdd}
Vbr vbr 0 {vdd}
.include benches/chain_fixture.inc
* after the fixture, so that these values are the ones taken
.param tstop = 250u trestart = 300u
.param clkhold = {state - 2*floor(state/2)}
.param clkbhold = {1 - abs(clkhold - floor(state/2))}
Vtstop tstopn 0 {tstop}
Vtrestart trestartn 0 {trestart}
.options method=gear klu
.save v(outp) v(outn) v(dvoc) v(tstopn) v(trestartn) v(clk) v(clkb)
.control
set num_threads=1
tran 100n 500u 0 100n
let dv = v(dvoc)[0] * 1e3
echo "dvoc_mv = $&dv"
let t0 = v(tstopn)[0] * 1e6
echo "tstop_us = $&t0"
let t1 = v(trestartn)[0] * 1e6
echo "trestart_us = $&t1"
wrdata clockstop_out.txt v(outp)-v(outn) v(clk) v(clkb)
.endc
.end
