.param rarm = 350
.param fclk = 200k tclk = {1/fclk} tclkedge = 2n
* The bridge's open-circuit step, from the bench's own vdd and arms (design review R5).
.param dvoc = {vdd*((rarm + drarm)/(2*rarm + drarm) - 0.5)}
Vdvoc dvoc 0 {dvoc}

* Bridge of four 350-ohm arms; the bottom-left arm grows by drarm with a 1 us edge.
* Vsig (0 V) is the input that .noise refers its noise to.
R1 vbr brp {rarm}
R2 brp br2 {rarm}
Vsig brp inp DC 0 AC 1
Vsense br2 br3 0
Bdr br3 0 V = {drarm} * i(Vsense) * min(max((time - {tstep})/{tedge}, 0), 1)
R3 vbr inn {rarm}
R4 inn 0 {rarm}

* Complementary 200 kHz clock through 1 kOhm with 2 ns edges. The clock-stop bench holds clk
* at clkhold and clkb at clkbhold from tstop to trestart (2 ns edges, at times when clkraw is
* low); every other bench leaves the defaults, which hold nothing within its run. A deck that
* holds the clock sets these after including this file (ngspice takes a .param's last value).
.param tstop = 1 trestart = 2 clkhold = 0 clkbhold = 1
Vclkraw clkraw 0 PULSE(0 1 {tclk/4} {tclkedge} {tclkedge} {duty*tclk - tclkedge} {tclk})
Vhold hold 0 PWL(0 0 {tstop} 0 {tstop + tclkedge} 1 {trestart} 1 {trestart + tclkedge} 0)
Bclk clks 0 V = v(vdd) * (v(clkraw) * (1 - v(hold)) + {clkhold} * v(hold))
Bclkb clkbs 0 V = v(vdd) * ((1 - v(clkraw)) * (1 - v(hold)) + {clkbhold} * v(hold))
Rclk clks clk 1k
Rclkb clkbs clkb 1k

* The reference current. The trim word and chop_en come from the deck: benches/chain_word.inc
* (sources, from code and chop) or benches/ctrl_word.inc (afe_ctrl through d_cosim).
.include benches/iref.inc

* The IP (its top pulled in here; signoff supplies the blocks, the drawn lpf among them), and
* the next stage's load: 10 pF per output.
.include cells/bridge_afe.spice
Xdut vdd 0 inp inn outp outn clk clkb chop_en iref trim4 trim3 trim2 trim1 trim0 bridge_afe
Clp outp 0 10p
Cln outn 0 10p
