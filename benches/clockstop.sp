clockstop: the chopper clock stopped for 50 us in a static state, then restarted (make clockstop)
* A 5.00 mV bridge signal (3.911 ohm on one arm at 1.8 V) steps in at 5 us and the chain, chopped
* at code 16, settles for 95 us (the operating point is taken without the signal: at ss_cold it
* is ngspice's transient fallback, and a signal already in it left the output at 60% of its level
* 60 us later). From 100 to 150 us clk and clkb are held in one of the four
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
.param tstop = 100u trestart = 150u
.param clkhold = {state - 2*floor(state/2)}
.param clkbhold = {1 - abs(clkhold - floor(state/2))}
Vtstop tstopn 0 {tstop}
Vtrestart trestartn 0 {trestart}
.options method=gear klu
.save v(outp) v(outn) v(dvoc) v(tstopn) v(trestartn) v(clk) v(clkb)
.control
set num_threads=1
tran 100n 350u 0 100n
let dv = v(dvoc)[0] * 1e3
echo "dvoc_mv = $&dv"
let t0 = v(tstopn)[0] * 1e6
echo "tstop_us = $&t0"
let t1 = v(trestartn)[0] * 1e6
echo "trestart_us = $&t1"
wrdata clockstop_out.txt v(outp)-v(outn) v(clk) v(clkb)
.endc
.end
