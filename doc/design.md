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

## chop_in (cells/chop_in.spice, layout/chop_in.tcl)

- Phase A (clk = 1 or en = 0): outp = inp, outn = inn. Phase B (clkb = 1 and en = 1): crossed.
- The phase logic is a cross-coupled pair (A1 = AOI21, B1 = NOR3) fed back from both gate lines
  of the other phase, so a phase turns on only after both gates of the other are off.
- Each transition is the later of one clock's rise and the other's fall through two identical
  input inverters, so the phases last equally long when clk and clkb are complementary. The
  on-time asymmetry is a gate-delay mismatch, not an input threshold.
- Ron <= 100 ohm at ss_cold mid-rail (0.81 V, where the PMOS is weak by body effect) and <= 60
  ohm of spread over corners: the NMOS is lvt at minimum L and carries the gate at slow corners.

Layout, 99 x 72 um. NMOS sit below one wiring channel and PMOS above it; each terminal reaches its
net's metal2 track by one straight stub (metal1 from the NMOS, metal3 from the PMOS). The four
transmission-gate columns sit right of the logic, B (inn to outp), A (inp to outp), A (inn to
outn), B (inp to outn), and the right pair is wired as the mirror image of the left pair about
the centre line, so the outp and outn paths see equal gate lines and injected charge. The signal
tracks lie between the quiet vss and vdd tracks and, like the four gate lines, run the whole
width, so every gate stub crosses every signal track alike. The chop bench at tt on the extracted
block: Ron 13.83 ohm as on the schematic, dead time 2.87/2.80 ns (0.56 on the schematic), p/n
charge mismatch 0.036 fC. Extraction gives each finger as a device: 130 MOS instead of 46.

## rfb (cells/rfb.spice, layout/rfb.tcl)

- Unit res_high_po, w = 1.41 um, l = 44.90 um, about 10.6 kOhm at tt.
- Rin = 2 series x 2 parallel units (4 units, 253 um^2, about 0.4% 3-sigma ratio mismatch).
  Rf = 25 series units then 4 in parallel = 25.25 units, so Rf/Rin = 101/4 by count.
- The chain's gain is 25.25 Rin/(Rin + 175 + Ron) (1 - s) H(0), with the bridge's 175 ohm,
  chop_in's Ron (14 ohm at tt), the chopper settling loss s (about 1.8% at tt: s = 4 f tau with
  tau 21 ns) and the filter's H(0). 51/2 gave 24.774 at tt, so 101/4 gives 24.53.
- Cf (40 fF MIM) across each Rf cancels the pole of Rin and the source with the OTA's input
  capacitance and Rf's distributed lag. 50 fF and more lift the loop gain above crossover to
  about 0 dB at ss_cold; 32 fF costs about 10 deg.

Layout, 142 x 64 um. One call of the kit's res_high_po_1p41 generator draws the 68 units in one
row at 1.89 um pitch inside one guard ring (b). Slots 1 to 66 alternate p and n; slots 0 and 67
are dummies tied to the ring. Per side (index s = 0 to 32) Rin sits at s = 4, 12, 20, 28, Rf's
parallel units at 0, 1, 31, 32, and Rf's series units snake through the rest, so Rin, Rf's
series part and its parallel part share the centroid s = 16. The p side's centroid sits one
pitch from the n side's (33 units a side cannot share one), which moves only the common-mode
balance. The n side is wired upside down so that the two virtual grounds run on opposite sides of
the row, with a shield on b between each vg track and the other side's nodes. Cf sits beside the
row's right end, top plate on vg and bottom plate on the output, so the plate with substrate
capacitance hangs on the low-impedance node. The remaining loss of phase margin (about 8 deg at
ff_cold) is the coupling of neighbouring p and n units, 1.35 fF a pair at minimum spacing.

## ota_fc (cells/ota_fc.spice, layout/ota_fc.tcl)

- Stage 1: PMOS-lvt input pair into NMOS folding sinks, NMOS and PMOS cascodes. Stage 2: class-A
  PMOS-lvt common source per side with an NMOS sink, Miller Cc + Rz per side.
- CMFB: the output CM is sensed by resistors against vcm through an equal network into one
  undegenerated PMOS-lvt pair, whose current steers part of the folding sinks through a lag-lead
  split mirror. Both stages sit inside the CM loop, compensated by the same Miller capacitors.
- vop - von = +A (vip - vin). ibias is 10 uA PTAT, sunk by bias_dac.
- Ratios are counts of equal fingers: PMOS unit w = 20, l = 2 (5 uA; the copies' mismatch sets the
  output CM error), NMOS unit w = 4, l = 4 (10 uA) over a 15 k resistor where degenerated.
- At tt: bias 10 + 60 + 3 x 10, tail 120, top sources 2 x 10, stage 2 2 x 70, CMFB 20 uA, about
  400 uA in all.
- The input pair is six instances a side (w = 62.5, nf = 5, l = 0.35; 375/0.35 a side), so that
  the layout can be a common centroid in two rows. nf = 4 would put the finger centres off the
  5 nm grid. stb, ota_ol and noise did not move from the five-instance pair by more than 0.13 deg.

Layout, 203 x 299 um (the plan said about 220 x 160; the resistor arrays take most of it). Rows,
bottom to top: the CM-sense and Rf poly resistors with their MIM caps above them; the degenerated
NMOS units, each over its own resistor, the reference units interleaved with the folding sinks;
the undegenerated NMOS units; Rz and the NMOS cascodes; the input pair ABABAB over BABABA with a
dummy at each row end, in its own n-well on the tail; stage 2 with Rz and Cc beside it, the PMOS
cascodes, the CMFB pair as 12 interleaved instances; the PMOS unit sources. Each terminal reaches
its net's metal3 track in the channel by a metal2 stub, and metal4 spines at the left join a net's
tracks across channels. The p and n halves of each differential net sit at opposite ends of every
track group, which cut f1p to f1n coupling from 33 to 3 fF.
