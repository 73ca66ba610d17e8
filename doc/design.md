# bridge_afe design notes

Engineering notes on each block, moved out of the cell files (a cell file has no header; each
size keeps its reason in a comment beside its device). Figures here are the design's intent
and hand estimates unless a run is named; measured figures are in the README's results and in
the design review (doc/design_review.rst).

## bridge_afe (cells/bridge_afe.spice)

Chopper-stabilised resistive-bridge front end with a trimmed Gm-C anti-alias filter. The parent
cell wires the blocks and carries the estimated wire loads between them.

Signal path and sign: chop_in (straight in phase A) -> rfb around ota_fc (inverting, gain
-Rf/Rin) -> chop_out (straight in phase A) -> lpf, whose inputs take chop_out's outputs crossed.
In phase B both choppers cross. Either way inp above inn gives outp above outn, and with
chop_en = 0 (both held in phase A) the chain is the unchopped amplifier.

## chop_out (cells/chop_out.spice)

Output chopper (demodulator): four small transmission gates between the OTA outputs (vdd/2 +-
250 mV, plus the chopped offset) and G1's gates, with local clock logic. Phase A (clk = 1 or
en = 0): outp = inp, outn = inn; phase B (clkb = 1 and en = 1): crossed. Same phase logic as
chop_in (AOI21/NOR3 cross-coupled, break before make, each transition the later of one clock's
rise and the other's fall, so both phases last equally long).

Demodulation delay: clk and clkb each pass a matched res_high_po/MIM low-pass (tau_rc ~ 16 ns)
before the input inverters, so chop_out's edges trail chop_in's by about 17 ns at tt (13 ns at
the fast corners, 27 ns at ss_cold: the input inverter's threshold and the RC move with
corner). With the OTA's settling tau ~ 25 ns the settling loss s = 4 f (td - tau + 2 tau
e^(-td/tau)) falls from 4 f tau (td = 0) to 4 f tau ln2 at td = tau ln2, and its sensitivity to
tau by the same 0.69. Both clocks see the same delay, so the delay moves no phase edge against
the other.
