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
  PMOS-lvt common source per side with an NMOS sink, Miller Cc + Rz per side (0.51 pF, ~16 k).
  The output drives rfb, the CM sense and, through chop_out, G1's three input pairs: ~1.3 pF
  plus ~3.4 pF behind ~2.3 k at the 5 to 6.7 MHz crossover, so the output pole sits near 25 MHz.
  Rz 16 k, above (1 + C_load/Cc)/gm2 ~ 13 k, puts the LHP zero (~21 MHz) just under it; Cc sets
  the DM crossover. Past crossover the DM loop gain rises again to a shelf near 24 to 34 MHz
  where Cf raises beta: -10.4 dB at tt, -7.8 at ss_hot and ss_cold, -14.7 at ff_hot and -15.2
  at ff_cold, its phase there -57 to -92 deg; the gain margin is 24.7 dB (ss_cold) to 30.9 dB
  (ff_hot).
- The drawn neighbours cost margin. At ff_hot stb reads pm_dm 84.3 deg with rfb and lpf as
  schematics (ota_fc.toml), 76.3 with rfb drawn, 73.0 with lpf drawn and 65.9 with both
  (bridge_afe.toml). ota_fc.toml's figure is therefore the block's, not the chain's.
  The shelf and gain-margin figures come from copies of the stb decks of the CI run of ae32a44
  with dm_db written out; the one-drawn-block figures from a copy of `signoff sim` stb's ff_hot
  deck on ae32a44 with one block's netlist swapped for its schematic; both run under the kit's
  ngspice init.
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

Layout, 203 x 302 um (the plan said about 220 x 160; the resistor arrays take most of it). Rows,
bottom to top: the CM-sense and Rf poly resistors with their MIM caps above them; the degenerated
NMOS units, each over its own resistor, the reference units interleaved with the folding sinks;
the undegenerated NMOS units; the NMOS cascodes; the input pair ABABAB over BABABA with a
dummy at each row end, in its own n-well on the tail; stage 2 with Rz and Cc beside it, the PMOS
cascodes, the CMFB pair as 12 interleaved instances; the PMOS unit sources. Each terminal reaches
its net's metal3 track in the channel by a metal2 stub, and metal4 spines at the left join a net's
tracks across channels. The p and n halves of each differential net sit at opposite ends of every
track group, which cut f1p to f1n coupling from 33 to 3 fF.

## lpf and gm_cell (cells/lpf.spice, cells/gm_cell.spice)

We moved the damping cell to the output integrator and widened the two cells that set the band noise.

| cell | input | output | width | common mode |
|---|---|---|---|---|
| G1 | filter input | node 1 | k = 3 | follows cm1 |
| G3 | output, crossed | node 1 | k = 3 | its sense holds node 1 (cm1) |
| G4 | node 1 | output | 1 | its sense holds the output (cm2) |
| G2 | output, crossed | output | 1 | follows cm2 |
| master | Vref | tune_amp | 1 | its own (cmm) |

- H(s) = G1 G4 / (C1 C2 s^2 + C1 G2 s + G3 G4), H(0) = (G1/G3)(1 - 2 go/G), Q = sqrt(3 C2/C1).
- C1 = 180 units of 1.25 pF (225 pF), C2 = 22 units (27.5 pF) plus 5 pF of load and 2 pF of the cm2
  pair. C1 is below 6 C2 because the output node also carries the input capacitance of G2 and G3
  and the Miller pairs. At tt, N = 16: fc 11.17 kHz, f0 11.16 kHz, Q 0.708, H(0) 0.99925 (lpf_ac at tt,
  during the redesign). The first filter gave 11.07 kHz and Q 0.711.
- gm_cell takes a parameter k (default 1). Every width, nf and junction area scales by k, and every
  res_high_po keeps w = 0.35 with its length divided by k, so the conductance scales by k and all
  node voltages stay put. bias_dac feeds 3 x I(N) on itail1 and itail3 from three 8/8 sinks each
  (one instance, m = mult = 3). The triode XMR and the follower XMF are m = k copies of the one-wide device (see
  failure 3). The filter keeps five gm_cell instances.
- Miller caps of the common-mode loops, in MIM units of at most 30 um a side (the kit's
  generator clamps a larger one): node 1 five 28.6 um units a side (8.2 pF), output three 26 um
  units, master four 25 um units, the areas of the first cut's 64, 45 and 50 um squares.
- Supply current of lpf with bias_dac at tt, N = 16: 97.7 uA, against 65.8 uA for the first
  filter (+32 uA).

Output offset. The filter follows the output chopper, so its own offset is not chopped. At DC
node 1 balances G1's and G3's currents, and the output settles at (G1 vin + Ioff1 + Ioff3)/G3:
the offset currents of the two k = 3 cells (tail and load mismatch, and the pair's) over G3. G4
and G2 only set node 1's level. In the chain with the offset row's 12 mismatch draws (R29,
doc/design_review.rst) this term is 98 to 100% of the output offset's variance: sigma 31.2 uV
referred to the bridge at tt (0.76 mV at the output), 39.9 at ss_hot, 27.9 at ss_cold, against
1.3 uV or less from the chopped amplifier. Chopping G1 and G3 in the current domain would remove
it, at the price of G1's pair settling within a small part of a 2.5 us half period; a system
calibration takes out its static part.

Layout (layout/lpf.tcl), 2,175 x 574 um, 1,249,200 um^2 (lpf.area_um2 of `signoff run
signoff/lpf.toml` on 809313b). lpf is drawn flat in six blocks side by side: the C1/C2 array, G1
with G3, G4, the master, G2 and tune_amp. Each block is a stack of device rows with a channel of
metal3 tracks between rows. Every terminal drops to its net's track on a metal2 stub (metal4 for
the MIM plates), and metal4 spines at the block's left join a net's tracks across channels. The
blocks' ports drop on metal4 to one channel of tracks under all six, which carries lpf's ports
and the nets between blocks. This is ota_fc's row-and-channel scheme. The procedures are copied
into lpf.tcl, and the next issue moves them into one file.

- G1 and G3 are one block. Each k = 3 unit is three fingers of the k = 1 unit over one resistor
  of a third the length, and the two cells' units alternate along every row: tails, bias units,
  loads and sense diodes. Their input pairs cannot interleave finger by finger, because each side
  sits in its own p-well on its source (the body is s1 or s2). The four pair wells are placed
  crosswise instead: G1's s1 beside G3's s1 in one row, and G3's s2 beside G1's s2 in the next.
- The isolated p-wells (M1/M1B on s1, M2/M2B on s2, the triode on sm) are deep n-well pockets
  with an n-well ring on vdd, tapped on both sides. Each device in them has its own p-tap ring,
  which ties the well to its net. The cascodes and the follower have their own n-wells, tied to
  their sources by the same ring.
- Within each cell, the eight tail units of a side share one source node, and so do the eight
  load units, as in the schematic (m = mult = 8). T1 and T2 alternate over two rows in mirrored
  order, and so do L1 and L2.
- G4, the master and G2 are the same k = 1 block in the same orientation, with the master in the
  middle. G4 carries the output's CM Miller caps, and the master its own.
- C1 and C2 are one array of 13 rows of 16 of the 1.25 pF unit (25 um). C2's 22 units sit at
  point-symmetric places through C1, and C1's two orientations form a checkerboard, so each
  unit's mirror is the other orientation. Each row ends in a dummy, and six spare places
  (also point-symmetric) are dummies. A dummy is the unit's metal3 and metal4 plates on vss
  without the MIM layer, because LVS counts a shorted MIM unit as a device.
- Latch-up spacing: the degenerated NMOS units (10 um) and PMOS units (9 um) keep one finger's
  width within 15 um of the tap in the channel above. The first draft, with 30 um and 27 um
  fingers at k = 3 and 40 um pair fingers, failed Magic's LU.2 and LU.3 rules.

The extraction (`make extracted`, merged as for the core) holds 34 nfet_01v8, 49 nfet_01v8_lvt
and 69 pfet_01v8_lvt devices, the schematic's count once parallel devices are joined, 734 poly
resistor segments and 4,371 parasitic capacitors. Between the plates of C1 it adds 10.9 pF
(about 60 fF a unit, metal4 over the bottom plate outside the MIM layer), and between those of
C2 1.95 pF, on top of the kit model's own perimeter term, which may count part of the same
fringe twice; n1p and vop carry 1.5 and 1.0 pF more to vss, most of it the long tracks. The
drawn filter's corner is therefore 7.7 to 8.1% below the schematic's at every code (10.68
against 11.58 kHz at N = 16 at tt, the model bench's .ac in the CI runs of 9af746c and 261f93a),
Q reads 0.699 to 0.713 (lpf_loops), and the trim picks code 14 at tt where it picked 11. The
trim takes the shift out whatever its share of real and double-counted fringe, and the code
range still brackets 10 kHz at every corner (cutoff row, five measurements).

## gm_cell sizes (second phase)

| device | first cut | now | reason |
|---|---|---|---|
| upper input channel XM1/XM2 | 80/3 nf 4 | 320/3 nf 16 | W/L 48 times the lower channel's, so the lower one saturates (self-cascode gain) |
| lower input channel XM1B/XM2B | 20/12 | 40/18 | lower Vdsat; 720 um^2 for flicker; lowers s1 and x1 so the upper channel keeps Vds at full scale |
| loads XML, sense diodes XMDB/XMDA, pin XMPB/XMPN | 3/12 | 9/12 | Vdsat 0.31 -> 0.19 V at ss_hot, N = 31, so the loads stay saturated with room left for the cascodes |
| cascodes XMC | 16/2 nf 8 | 32/4 nf 16 | gm/gds 28 -> 75 at ss_hot, N = 31 |
| cascode bias XMBC, XMBC2 | 1/8 + 1/8 | 1/6.5 + 1/6.5 | gives the cascodes 0.343 V at balance at ss_hot, N = 31 (R12 asks 0.32) |
| tail units, NMOS reference, bias and sense sinks | 8/16 | 10/20 | 1.56x the area for flicker at the same W/L and headroom (filter noise 10.31 -> 9.45 at ss_hot) |

Op point of G4 at ss_hot, N = 31 (an operating-point deck of G4 alone, run during the redesign and not committed): cascode Vsd 0.343 V (Vdsat 0.173),
loads 0.350 V (Vdsat 0.191), tails 0.219 V (Vdsat 0.127). At ff_cold, N = 0 the loads keep
0.181 V against Vdsat 0.082.

Noise at 1 kHz at ss_hot (lpf_noise, before the last tail change): tails of G1 and G3 63% (flicker 26%, channel thermal 25%, their resistors
12%), loads of G1 and G3 18%, G2 and G4 together about 8%, the triodes 5%. The output node's two
cells count little, as planned.

### gm_cell principle (first cut; the sizes since changed are in the table above)
gm_cell: triode-degenerated transconductor for the Gm-C biquad (four slaves and the master)

i(vop) = +G (vip - vin) delivered into vop, the same drawn from von; G ~ 1/(Rtri + 2/gm1).
NMOS-lvt input pair with split tails, source degeneration by one symmetric NMOS-lvt triode
device whose gate drive is referenced to the pair's own source common mode (a PMOS follower
from the midpoint of a poly divider across the sources; vtune sets the follower's current);
PMOS cascoded loads whose gates are cmc; a two-pair output common-mode sense whose output
(its diode node) is the port cmo.

Ports: vdd vss vip vin vop von vcm vtune ibias cmc cmo
  ibias : bias_dac sinks I(N) from this pin (diode-connected PMOS here). Tails 4 x I(N) a side.
  vtune : gate of the PMOS source of the follower current (tune_amp's output, common to the
          five cells); lower vtune gives larger G.
  cmc   : gate of the PMOS loads (input); the load currents follow cmc.
  cmo   : output of this cell's own CM sense (a diode-connected PMOS). A cell that holds a node
          ties cmo to cmc; a cell that only follows the node's sensing cell ties its cmc to the
          sensing cell's and leaves its cmo on a private net. Port added to the plan's list:
          one CM sense per node (review R3) needs the sense output separable from the load gates.

Input pair type: at ss_cold (vdd 1.62 V, input CM 0.81 V) a PMOS-lvt source follower sits at
vg + 0.67 V, above vdd at the +225 mV peak; the NMOS-lvt pair (body = source) sits about
0.6 V under its gate at N = 31 (sources ~ 0.2 V at ss_cold), so the tails' headroom at the
-225 mV peak is the linear range's limit there (see the HD3 line).
Mirrors use one finger size per type (PMOS-lvt W=3 L=12, NMOS W=8 L=16) so that ratios are
counts: the kit's narrow-width Vt shift otherwise moves a 1:16 ratio by a factor of 3.
Noise (design review R8): each split tail's transconductance is about 13 G, and its noise current
goes straight into the differential output; so do the loads'. Every tail unit, load unit and
the mirrors they copy carry res_high_po source degeneration (80 kOhm on the NMOS units, 160 kOhm
on the PMOS-lvt ones) and long channels, which cut their gm, and with it their flicker and
thermal current, by about 1 + gm*Rs; the pair's lower channel is 20/12 for its own flicker.
Single cell at tt, G = 3.56 uS: 231 nV/rtHz at 1 kHz (noise excess 11.4 over 4kT/G, from 183
before), 189 at 10 kHz, G/go 57 dB. The loads' degeneration is held to 160 kOhm: at 320 kOhm
the output CM loop's second pole (the loads' gm from cmc over the output load) fell to about
150 kHz, and the drop left the cascodes no room at ss_hot, N = 31; the loads' noise is a small
share either way.
Current at tt, N = 16: 11 x I(N) ~ 7.0 uA (tails 8, pin 1, reference 0.5, sense 1, cascode 0.5)
plus the follower's ~0.5 uA: about 7.5 uA in all.

## bias_dac (cells/bias_dac.spice)

Since the second phase itail1 and itail3 carry 3 x I(N) from three 8/8 sinks each. Since
f7b0db9 a group of equal units on the same nets is one instance with m = mult = units: the
DAC's base and bits, the 3-unit sinks, and the PTAT pair's 2 and 8 units (see Simulation cost).

bias_dac -- bias of bridge_afe: mirrors of the 1 uA PTAT iref, the 5-bit corner current
I(N) = Iu (16 + N), Iu = 20 nA, and vcm = vdd/2.
iref: 1 uA sourced into the pin by the bench; the NMOS diode here holds it (5 units of
W/L = 2/8, 200 nA each). Every output is an NMOS sink pulling current out of the receiving
block's pin, all from long-L devices (output resistance, compliance down to 0.3 V).
  ibias_ota = 50 units  = 10 uA (10 x iref)
  iv        = a PTAT voltage over a copy of one R_v half (43.5 mV, 1.93 uA at tt, 27 C); see
              Cutoff error terms under tune_amp
  I(N): 16 base units + binary units 1, 2, 4, 8, 16 (trim0..trim4) of 200 nA = 10 x Iu each,
    every unit its own instance; each unit is always on and steered by an NMOS pair either
    into the summing PMOS diode or to vdd (no interrupted current source; the off switch sees
    Vgs ~ -1 V, so at ff_hot it leaks nothing against a 200 nA unit). The sum,
    200 nA (16 + N) = 3.2 .. 9.4 uA, is divided by 10 in a PMOS mirror (10 units : 1 unit)
    into one NMOS diode, mirrored 1:1 to itune and itail1..itail5 (320 .. 940 nA each).
  vcm = vdd/2 from 12 equal res_high_po segments (6 + 6), ~1.6 uA at 1.8 V, with a MIM to
    vss against the kick of the gates it feeds.
No self-bias: every mirror follows iref from zero supply, and the iv generator's one loop runs on
iref's 200 nA units.
Current from vdd at N = 31, tt: 10 + 1.9 + 0.6 + 9.4 + 0.94 + 6 x 0.94 + 1.6 ~ 30 uA, delivered
included (0.6 uA: the iv generator's three 200 nA branches).

## tune_amp (cells/tune_amp.spice)
tune_amp: master-slave tuning loop of the Gm-C filter

Makes vrp - vrn = Vref = iv * R_v (res_high_po, about vcm; ~ 87 mV at 27 C) for the master gm_cell's
inputs, injects I(N)/2 against the master's output current at vsp (sink) and vsn (source), and
drives vtune from vsp - vsn, so that at balance the master's G * Vref = I(N)/2,
G = (I(N)/2) / (iv * R_v). Half the current against half the resistor keeps G where it was and
keeps the master's signal small: its large-signal G must equal the slaves' small-signal G at
every temperature, and Vref, PTAT, spans 1.57x from -40 to 105 C (68.9 to 108.4 mV).
vtune is the gate of the PMOS sources of the five gm_cells' follower currents (lower vtune:
more current, larger triode gate drive, larger G).

Ports: vdd vss vcm iv itune vrp vrn vsp vsn vtune
  iv    : bias_dac sinks iv (1.93 uA at tt, 27 C) from this pin; it is the current through R_v (vrp -> vrn -> iv).
  itune : bias_dac sinks I(N) from this pin (diode-connected PMOS here).
  vsp, vsn : the master's vop, von (the master drives +G*Vref into vop).
Loops: (1) Vref level: a 5-transistor OTA compares the midpoint of R_v with vcm and drives the
PMOS that feeds vrp (Miller-compensated, two stages); (2) tuning: R_L across vsp-vsn turns
the error current into a voltage, a 5-transistor OTA integrates it on C_c at vtune.
Start-up: vtune high gives no follower current and G ~ 0, vsp is pulled low by the I(N)/2 sink,
vsn high, and the OTA drives vtune down; vtune low gives G too large and drives it up: no rest
at a rail.

### Vref level loop

The level loop sets only the common mode of the master's inputs. Vref is iv times R_v whatever
the loop does, and an error of vm against vcm reaches G only through the master's input common
mode (at most 0.06 %/mV), so the loop can be slow. It is a two-stage Miller loop: the level OTA
(gm1, its pair at I(N)/4 a side) drives the gate of XMT (gm2, at iv), whose drain sees the
high impedance of bias_dac's iv sink and the master's input capacitance through R_v. With the
Miller capacitor C_M the crossover is gm1/(2 pi C_M), and the right-half-plane zero gm2/(2 pi C_M) stays gm2/gm1 above it
whatever C_M is, so the margin needs gm2 well above gm1 as well as a crossover far under the
pole at vrp.

The first cut (pair 2/2 on a tail of I(N), XMT of 6 units, 0.5 pF) crossed at 1.8 MHz at tt,
N = 16, with gm2/gm1 = 2. It kept 12.6 to 23.6 deg at N = 16 and 7.6 deg at ss_cold, N = 31
(stb_lpf). The kept sizes are a tail of
I(N)/2, a pair of L = 4, XMT of 24 units (gm2 of 22 to 25 uS) and C_M = 4 pF (a 45 x 45 um MIM).
The crossover is then 137 kHz at tt, N = 16, against 140 kHz from gm1/(2 pi C_M), and the loop
gain at 1 Hz is 74 to 87 dB (scratch copies of stb_lpf with a Middlebrook break at XA1's gate,
five corners, codes 0, 16 and 31).

| pm_level_deg (stb_lpf, signoff sim) | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|
| N = 0 | not run | not run | 87.2 | not run | 83.7 |
| N = 16 | 78.3 | 76.5 | 79.4 | 77.8 | 79.4 |
| N = 31 | 74.1 | 69.1 | 74.9 | 74.0 | 75.9 |

The loop closes inside the cell, from vm to XA1's gate, and no pin of tune_amp lies in it. A
Middlebrook break at the iv pin only separates the loop from the sink, a one-port, for which
Tv Ti = 1 and T = 0. Such a probe read |T| under -60 dB from 1 Hz to 100 MHz (scratch stb_lpf,
tt and ff_hot). stb_lpf therefore drives the level OTA's reference pin through a 0 V source and
takes T = H/(1 - H) with H = v(vm)/v(vcm pin), as stb does for the OTA's common-mode loop. This
holds while the pair answers vm and vcm alike. Against the break at XA1's gate, the bench's T
was within 0.4% at the crossover and within 5% from 1 kHz to ten times the crossover, and its
margin read 0.01 to 0.12 deg high (five corners, codes 0, 16 and 31). Below 1 kHz the pair's
common-mode gain parts the two, so the bench's T there is not the loop gain.

### Cutoff error terms

The trim sets the code at 27 C, so the cutoff error at -40 and 105 C is the error left at 27 C
plus the drift of fc at a fixed code. The drift was split with a scratch deck (not committed):
the trim bench's lpf and bias_dac with 0 V probes on iv and itune, and a k = 1 gm_cell fed a copy
of I(N) on the filter's vtune with its outputs held at vcm, run by .op and .ac at the trimmed
code at 27, -40 and 105 C. Each term is its share of fc in %, against 27 C. Vref/T is the drift
of Vref against the PTAT reference (fc follows its inverse), with R_v's own share in brackets;
I(N)/T is the drift of the mirror chain to I(N). In the design kept below, iv carries R's
coefficient the other way, and only the bracket's remainder is left in Vref/T. The tuning
error is the tune OTA's v(vsp) - v(vsn) across R_L, which leaves the master's current off
I(N)/2 by 1 to 2%. Master
against slaves is the probe cell's G over the master's, and the rest is fc over the probe's G
(capacitors and Q). The trim bench sets its own temperatures, so ss_hot and ss_cold (ss, 1.62 V,
passives high) give one result, and so do ff_hot and ff_cold. Pairs are -40 / 105 C.

With iv = 2 x iref from ten units (the previous bias_dac; trim bench at five corners, scratch split):

| corner | code | code step at 27 C | Vref/T (R_v) | I(N)/T | tuning error | master against slaves | rest | error at -40 / 105 C |
|---|---|---|---|---|---|---|---|---|
| tt | 12 | -1.79 | +3.04 (+2.88) / -4.49 (-4.41) | +0.16 / -0.21 | +0.76 / -0.34 | +0.41 / -0.30 | +0.16 / -0.18 | +2.71 / -7.16 |
| ss_hot, ss_cold | 21 | -1.41 | +3.22 (+2.88) / -4.60 (-4.41) | -0.86 / +0.49 | +0.73 / -0.35 | +0.07 / -0.22 | +0.17 / -0.29 | +1.86 / -6.31 |
| ff_hot, ff_cold | 4 | -3.61 | +2.85 (+2.88) / -4.37 (-4.41) | +1.22 / -0.89 | +0.81 / -0.21 | +0.84 / -0.53 | +0.19 / -0.19 | +2.22 / -9.48 |

R_v's body coefficient was the largest term at every corner. The code step came second at ff:
the transient search reads fc 1.0 to 1.5% above .ac at the codes it picks, so it kept code 4
(-3.61% by .ac) over code 5 (+1.01%) at ff, 12 (-1.79%) over 13 (+1.62%) at tt and 21 (-1.41%)
over 22 (+1.18%) at ss (scratch split, .ac at the neighbouring codes).

**Kept: iv from a PTAT voltage.** bias_dac now sinks iv = v(vx)/R, where v(vx) is the
difference of the gate-source voltages of a 1:4 NMOS pair (2 and 8 units of 16/4) at 200 nA a
side, in weak inversion on one body, and R is a copy of one R_v half (res_high_po w = 0.69,
l = 46.75). The sparse side is a diode from the common gate line down to vx, the dense side's
drain drives an lvt cascode that carries the pin's current into vx, and a 200 nA unit at the
pin returns the sparse side's current. Vref = v(vx) R_v/R: the resistors cancel, so Vref no
longer moves with R_v's coefficient or with the res corner, and follows the reference as I(N)
does. v(vx) is 34.5, 43.5 and 54.3 mV at -40, 27 and 105 C, equal at tt, ss and ff within
0.1 mV (a standalone deck of the generator with its pin held at 0.75 V, not committed). Its
slope is about 1.15 Ut ln 4 with a 3 mV offset, so Vref/T moves fc by -2.1 / +0.9%, against
the tuning error and the I(N) drift. With a 3.4 pF PMOS-lvt gate capacitor at the dense side's
drain its loop keeps 74.6 to 76.4 deg at a 126 to 138 kHz crossover (the same deck, broken at
the cascode's gate, at tt, ss and ff, -40 and 105 C).

| corner | code | code step at 27 C | Vref/T (R_v) | I(N)/T | tuning error | master against slaves | rest | error at -40 / 105 C |
|---|---|---|---|---|---|---|---|---|
| tt | 11 | -1.50 | -2.09 (+2.88) / +0.92 (-4.41) | +0.17 / -0.19 | +0.90 / -0.49 | +0.25 / +0.03 | +0.12 / -0.15 | -2.16 / -1.40 |
| ss_hot, ss_cold | 16 | -0.71 | -2.08 (+2.88) / +0.90 (-4.42) | -0.86 / +0.49 | +0.96 / -0.53 | -0.12 / +0.18 | +0.12 / -0.21 | -2.70 / +0.12 |
| ff_hot, ff_cold | 7 | -0.70 | -2.11 (+2.88) / +0.94 (-4.41) | +1.19 / -0.86 | +0.81 / -0.29 | +0.69 / -0.13 | +0.14 / -0.13 | -0.02 / -1.18 |

The worst cutoff error went from 9.49% (ff_hot) to 2.70% (ss_hot and ss_cold), in 5
measurements at every corner (trim at five corners, signoff sim, schematic):

| trim | tt | ss_hot, ss_cold | ff_hot, ff_cold |
|---|---|---|---|
| fc_err_pct, before | 7.17 | 6.31 | 9.49 |
| fc_err_pct, now | 2.16 | 2.70 | 1.19 |
| code, before / now | 12 / 11 | 21 / 16 | 4 / 7 |
| fc(0) / fc(31) (kHz), before | 5.72 / 16.18 | 4.37 / 12.42 | 7.79 / 21.76 |
| fc(0) / fc(31) (kHz), now | 5.95 / 16.79 | 5.09 / 14.39 | 7.01 / 19.68 |

Vref is now 86.8 mV at 27 C at every corner, where it was 78.5 (ff) to 100.4 mV (ss), so the
code range moved in from both ends. At the crossings (make crossings' trim bench) the error is
0.28 to 3.61% with fc(0) at most 6.95 kHz and fc(31) at least 14.39 kHz:

| crossing | fc_err_pct | code | fc(0) / fc(31) (kHz) |
|---|---|---|---|
| ss_cold_rctyp | 3.14 | 12 | 5.74 / 16.20 |
| ff_hot_lv | 3.32 | 8 | 6.60 / 18.73 |
| ss_rclow_lv | 0.66 | 9 | 6.55 / 18.39 |
| ss_rclow_hv | 2.89 | 7 | 6.95 / 19.36 |
| ff_rchigh_lv | 3.61 | 15 | 5.15 / 14.66 |
| ff_rchigh_hv | 0.28 | 14 | 5.47 / 15.41 |

The filter's other figures, with the previous and the new bias_dac on the same gm_cell and
tune_amp (signoff sim, schematic):

| bench, corner | before | now |
|---|---|---|
| stb_lpf pm_min_deg, tt / ss_hot / ss_cold / ff_hot / ff_cold | 64.9 / 65.8 / 67.2 / 62.8 / 65.9 | 65.0 / 65.7 / 69.4 / 62.8 / 65.8 |
| lpf_h0 h0_err_pct, ss_hot / ff_cold | 0.250 / 0.076 | 0.276 / 0.080 |
| lpf_noise vn_lpf_bridge_nv, tt / ss_hot | 7.20 / 9.76 | 6.90 / 7.72 |
| step gain / settle_us, tt (the chain, drawn core extracted) | 24.571 / 41.96 | 24.571 / 40.52 |

G's linear range scales with Vref, so at ss, where Vref fell from 100.4 to 86.8 mV, H(0) at
full scale and N = 31 compresses more (0.9975 to 0.9973, lpf_h0 at ss_hot), while G at code 16
is 16% higher there and the filter's noise lower. A power-up of lpf with bias_dac from zero
supply (scratch, code 16, tt at 27 C, ss and ff at -40 C, ss at 105 C) brought Vref within 1%
by 35 to 49 us and the tuning error under 5 mV by 54 to 64 us.

### Figures moved by the third phase

The PTAT iv generator, the resized level loop and the merged extraction went into CI together.
Rows whose worst figure moved beyond its run-to-run spread, between the CI run of a0ba027 and
the CI run of 261f93a:

| figure | a0ba027 | 261f93a |
|---|---|---|
| trim.fc_err_pct, worst | 9.49 (ff_hot) | 2.70 (ss_hot, ss_cold) |
| stb_lpf.pm_min_deg, worst | 61.8 (ff_hot) | 62.8 (ff_hot) |
| lpf_noise.vn_lpf_bridge_nv at ss_hot | 9.76 | 7.72 |
| step.settle_us, worst | 56.8 (ss_hot) | 48.4 (ss_cold) |
| model.gain_err_pct, worst | 0.348 (ss_cold) | 0.016 (ff_hot) |
| model.thd_dbc, worst | -51.0 (ss_hot) | -59.7 (ss_cold) |

At ss, fc at code 16 rose from about 8.7 to 9.9 kHz with the new Vref, so the filter settles
sooner, which shortens the step's settling there. The model's reference is the chopped chain's
mean over 40 to 60 us, which read about 0.4% above the settled gain at the cold corners when the
filter was slower; we have not run the model bench with the old filter and the new extraction
apart, so the share of each change in that move is not known. The THD figure was not analysed
further.

## afe_ctrl (rtl/afe_ctrl.sv, flow/)

- Holds trim[4:0] and chop_en; asynchronous reset to N = 16 (mid-range, the code whose corner is
  nearest 10 kHz before a trim) and chop_en = 1.
- cfg_load passes two flops (load_q[0], load_q[1]); a third (load_q[2]) gives its rising edge,
  and the word is taken at the next rising clk: two to three periods after cfg_load rises in
  zero-delay simulation, three and a flop's aperture when the rise lands in the first flop's
  setup window. A host that keeps the word stable three periods and a hold time past cfg_load's
  fall is always taken whole; three periods low between loads clear the synchroniser.
- The word itself is not synchronised: it is quasi-static by the loading rule, so the take edge
  samples a settled bus. The flow's SDC says so (one-period max delay, no hold check on the
  host inputs), and bounds the outputs to half a period, so that they settle before clk falls
  and the choppers change phase.
- The bench (tb/afe_ctrl_tb.sv) applies 4000 loads a seed at random phase against clk, including
  in the time step of a rising edge and 1 to 5 ps either side, at the rule's limits (three
  periods high, three low) and inside them, with words presented while cfg_load is low and
  resets in mid-activity; a scoreboard written from the rules holds every change to a rising
  edge 2T to 3T after cfg_load rose. The reset test runs three instances with the host inputs
  driven, X and undriven during reset.
- The bench runs around the real-number model (model/bridge_afe.sv, fed from afe_ctrl's trim and
  chop_en, vin 4 mV), with round parameters that tb/model_params.py writes at run time (A = 24.8,
  s = 0.8%, H0 = 1, Q = 0.7071, f0(N) = 5.8 kHz + N x 340 Hz; not a corner). It holds the model
  free of unknown controls after reset and its controls to rising clk edges (the asynchronous
  reset aside), and checks that the word reaches the filter: after loads of N = 31, 0, 1, 2, 4,
  8, 16, the time to 50% of a bridge step follows f0(31)/f0(N) within 1% (a stuck or reversed
  bit shows), and chop_en sets the gain to A(1 - s) or A within 0.5%.
- Flow: die 70 x 70 um, CORNERS = slow fast (ss_100C_1v60 and ff_n40C_1v95 Liberty), hold
  margin 0.1 ns; the clock tree is repaired after CTS by the flow's own repair_timing_helper.
  Slack is measured on the final ODB with the flow's extracted parasitics (one nominal RC
  corner), one Liberty corner a session, with a 5% derate.

## model (model/bridge_afe.sv, model/extract.py, model/run.py)

Real-number model at a fixed 50 ns step, with x = v(inp) - v(inn) (open circuit) and
y = v(outp) - v(outn). The chopper sign is m = +1 in phase A (clk high, or chop_en = 0) and
-1 in phase B.
- Amplifier, in its own frame: va = A ((1 - s) m x + vos) + a3 (m x + vos)^3, with s only while
  chopping. Demodulated: vd = m va + A vres, so the signal returns to baseband and A vos becomes a
  200 kHz square wave that the filter turns into the ripple.
- A and a3: the unchopped chain (dc_gain.sp's fixture and operating point), swept +-15 mV in
  2 mV steps, odd fit with the even terms fitted too. At tt A = 24.803 V/V and a3 = -0.50 V/V^3
  (HD3 about -130 dBc at full scale). Under signoff's init (ngbehavior=hsa) every point of the
  sweep needs gmin stepping (Newton fails from the previous point even at 0.25 mV steps, not
  traced), so the sweep has 16 points instead of 31: 82 s at tt against 119 s, with A and the
  model's figures unchanged (a3 -0.5034 against -0.5041; `signoff sim` model at tt on 03676ef
  and with the change, the machine shared with other runs).
- trim/run.py and model/run.py run their decks through afe/spice.py, which runs ngspice in the
  run folder under signoff's init and fails if that init is missing or a .spiceinit of the
  folder's own would replace it. Before, each wrote its own .spiceinit, which dropped hsa, so
  the kit's res_high_po counted its parasitic capacitors twice (doc/failures.md). On the drawn
  filter the trim reads the same under both (code 14, fc_err_pct 0.8744 at tt), and the model at
  tt reads chain_gain 24.587, gain_err_pct 0.0167 and thd_dbc -68.19.
- s = 1 - A_chop/A, where A_chop is the mean of con - cop over four whole periods, 40 to 60 us,
  in two 60 us runs at +-5 mV: 0.83 % at tt. vos is phase A's mean less phase B's over 2A
  (1.3 uV), and vres is the two runs' mean over A (-2.1 uV). Both are systematic only at a corner.
- Filter: y'' + (w0/Q) y' + w0^2 y = w0^2 H0 vd, built as
  C1: z' = w0 (H0 g1(vd) - g1(y) - qg(v1)'/3) and C2: y' = w0 (g4(v1) - g2(y) - 4 qg(y)')/Q,
  where g(x) = x (1 + c3 x^2 + c5 x^4 + c7 x^6) is each cell's law with its own coefficients, and
  qg is the gates' charge below. G1 and G3 are the same k = 3 cell, so g1 cancels at DC (the
  lpf's DC cubic is -0.002 /V^2), and what is left is G1 on the chopped input against G3 on the
  smooth output (review R2, and the filter's THD). G4 and G2 (k = 1) carry the output's full
  swing, and their distortion currents on C2 largely cancel. Each law takes its own cell's
  input. Node 1's voltage is v1 = Q z, because with G2 = G4 the second integrator is
  C2 y' = G4 (v1 - y) and w0/Q = G2/C2. At 2.5 kHz node 1 swings |1 + j f Q/f0| = 1.013 (tt) to
  1.018 (ss_cold) times the output, and lpf alone on transistors gave 1.0184 at ss_cold.
  Semi-implicit Euler keeps |H| within 0.05 % of the continuous pair to 10 kHz (0.16 % at 20 kHz).
- Gate charge: the input pairs of G4 (on node 1) and of G3 and G2 (on the output, four k = 1
  cells' worth) load their nodes with about 0.66 pF a k = 1 cell, differential, which grows with
  the swing. Its linear part is in f0 and Q. The rest, over G, is
  qg(x) = x^3 (tau3_gate + tau5_gate x^2). Its current grows with frequency, so no DC law can
  stand in for it. It moves the model's THD by 0.5 to 1.1 dB, up at the cold corners and down at
  tt and the hot ones.
- H0, f0 and Q for N = 0 to 31: the .ac magnitude of lpf with bias_dac (lpf_fixture, rsrc 1 kOhm)
  up to 3 fc, fitted by least squares on log |H|. The fitted fc lies within 0.2 % of the record's
  -3 dB point. At tt, fc runs 5.71 / 11.16 / 16.18 kHz at N = 0 / 16 / 31, Q 0.695 to 0.702 (the
  magnitude's; lpf_ac's phase-based Q is 0.708), and H0 0.9993 to 0.9991.
- The cells' laws: G1 alone (k = 3, on its own bias_dac, vtune and cm1 copied from the filter,
  outputs held at node 1's common mode), and G4 and G2 alone (k = 1, on that bias_dac's itail4
  and itail2, cmc copied from cm2, outputs held at the output's common mode, G4's input at node
  1's common mode and G2's at the output's), swept at code 16 to +-0.32 V. Each law is fitted at
  the tone's amplitude at its input, computed from the chopped gain and the biquad at code 16
  (at tt 196.8 mV at G1, 196.2 mV at the output, 198.8 mV at node 1). The sweep is read through
  a cubic spline at that amplitude times sin(theta), theta uniform, so the fitted polynomial has
  the sweep's own HD3, HD5 and HD7 for that tone. The laws are not polynomial, and c7 is needed:
  without it the model's HD7 sat near -120 dBc against the transistors' -72 to -79 dBc. At tt
  G1 has c3 = 0.439 /V^2, c5 = -15.5 /V^4 and c7 = 166 /V^6, and G4's and G2's coefficients lie
  within 5 % of G1's.
- tau3_gate and tau5_gate: G2 alone in the same run, its gate current at 2.5 kHz (one .ac point)
  at 25 inputs from -0.24 to 0.24 V, integrated to a charge and fitted as a law at the output's
  swing (order 5). The capacitance has a cusp at 0 V (0.6603 pF, and 0.6628 pF at +-20 mV at tt),
  so the charge is fitted, not the capacitance. At tt C0 = 0.663 pF (170.6 ns of G) and
  q = C0 x (1 + 0.647 x^2 - 3.46 x^4). A transient of G2 alone driven with a 196 mV tone at
  ss_cold gave the same third harmonic of gate current as this law (4.95e-13 against
  4.92e-13 C/V^3 as an effective cubic), and 2 % more at 5 kHz.
- At tt the model's chopped DC gain is 24.5824 against the chain's 24.5865 (0.017 %; the
  reference starts unchopped and is within +-0.04 % at 40 to 60 us). Unchopped, the figures
  are 24.7872 against 24.7846. THD on the model is -64.65 dBc against -63.91 dBc on transistors
  (thd_chain); the comparison at every corner is in doc/design_review.rst.

## Benches (benches/)

Each deck is a plain ngspice deck that signoff runs at a corner, with the corner's models, seed
and cells. The notes below hold what a reader of a deck needs and the deck does not show.

### Fixtures

- chain_fixture.inc wraps bridge_afe in its bench: a bridge of four 350-ohm arms on its own
  supply vbr (so that I(Vdd) is the IP's own current), the complementary 200 kHz clock through
  1 kOhm with 2 ns edges and the reference. The deck sets drarm (the step of the bottom-left
  arm, ohm), tstep and tedge (its start and edge) and duty (clk's high time over its period),
  and includes one of the two word files below for the trim word and chop_en. Every logic
  level follows v(vdd), so nothing drives an unpowered chip. The bridge's open-circuit step
  dvoc is computed from the bench's own vdd and arms (design review R5). The clock-stop hold
  parameters (tstop, trestart, clkhold, clkbhold) hold nothing inside any other bench's run.
- iref.inc supplies iref, a 1 uA PTAT current at 300.15 K with 50 MOhm of output resistance
  that comes up in proportion to v(vdd); trim_word.inc the trim word from code, through 1 kOhm a
  bit.
- chain_word.inc: the trim word (code) and chop_en (chop: 1 chops, 0 holds phase A) from
  sources through 1 kOhm; the noise, offset, ripple, dc_gain and clock-stop decks and the model
  bench's chain runs.
- ctrl_word.inc: afe_ctrl drives the trim word and chop_en through d_cosim and Icarus, for the
  step (and overload) and power-up decks; see afe_ctrl in the chain below.
- lpf_fixture.inc drives lpf with bias_dac from a differential source vd through rsrc (chop_out's
  on-resistance) at vdd/2, with 10 pF a side, for the trim and the filter benches.
- leaves.inc lists the leaf cells for decks run in a drawn block's own configuration, which
  replaces that block's copy by its extraction; the other drawn blocks come from build/sim with
  their estimated wire loads (`make wires`).

### afe_ctrl in the chain (benches/ctrl_word.inc, benches/afe_ctrl_cosim.sv)

- The step (and overload) and power-up decks take the trim word and chop_en from afe_ctrl, run
  in Icarus inside ngspice through d_cosim: `make cosim` compiles rtl/afe_ctrl.sv with the
  wrapper benches/afe_ctrl_cosim.sv into build/cosim/afe_ctrl_cosim.vvp, which the decks reach
  through $ROOT. The logic's clock is the chain's clk pin (an adc_bridge at vdd/2); rst_n,
  cfg_load and the word come from the deck at 0/1 V. Each output drives its pin at v(vdd)
  through 1 kOhm, as the source-driven decks do.
- The wrapper gives each bit a port of its own, so that no vector's bit order is left to
  d_cosim. d_cosim starts its outputs at ZERO and does not run the logic at the operating point,
  so the wrapper sends trim[4] and chop_en, the reset word's ones, inverted, and the netlist's ~
  restores them: the operating point holds the reset word (N = 16, chop_en = 1), and the logic's
  own reset gives the same word at its first event. Without this the chain would start from
  code 0 with chop_en 0 and settle during the step's baseline.
- A co-simulation that does not run leaves the encoded reset word on the pins, which looks like
  a working logic; so each deck loads a word that turns the outputs and reads it: step loads 15
  with chop_en 0 after its record (every output bit turns) and prints ctrl_word (the pins at
  the run's end, 15 + 32 chop_en), ctrl_load_periods (cfg_load's rise to trim0's change, in
  periods) and ctrl_edge_ns (trim0's change after the rising clk before it); powerup loads 31
  with chop_en 1 and prints ctrl_word. ctrl_word.inc reads the six pins back as one node,
  pins_word, which both decks and the known-answer test read. The latency's measure finds
  nothing when the outputs do not move, and the run is void. Rows ctrl_word, ctrl_latency, ctrl_edge, ctrl_word_powerup.
- `set xtrtol=7` in both decks: with an XSPICE A device, ngspice otherwise lowers trtol from 7
  to 1 for the whole circuit. At tt the step deck gave the same gain (24.578) and settling time
  (40.456 us) as with sources, in 145 s against 126 s (`signoff sim ... step --corner tt`, 285
  against 270 us of run); powerup 98 s against 93 s.
- tests/test_ctrl_cosim.py runs the include on a small deck without the chain: the reset word at
  the operating point, loads of 10 and 15 at the pins two to three periods after cfg_load, and
  a logic whose outputs never move leaving the latency unfound.

### Rows

- step: one arm grows by 3.911 ohm (5.00 mV open-circuit at 1.8 V, 4.50 mV at 1.62 V) with a
  1 us edge at 60 us, chopped at code 16, afe_ctrl's reset word. step_post.py takes the gain
  over ten whole clock periods before the step and at the end of the step's record, 210 us past
  it (270 us, the last whole period before afe_ctrl's load at 270.3 us), and settle_us as the
  time until the output stays within 5% of 24.5 dvoc. The run goes on to 285 us for the load
  (ctrl_word, ctrl_latency, ctrl_edge; afe_ctrl in the chain below). A 100 us start gave the same gain (within
  0.001) and settling time at the five corners. The overload deck is the same run at +10 mV
  (8.75 ohm, the full scale at 1.62 V).
- noise: run 1 holds both choppers in phase A (chop_en = 0) and refers the noise at lpf's input
  to Vsig, in series with the bridge. ngspice has no periodic noise analysis, so the chopped
  figure is the square-wave demodulation estimate vn^2 = sum over k = 1, 3, 5, 7, 9 of
  8/(pi^2 k^2) S(k 200 kHz), whose weights sum to 0.96 of a white floor. Run 2 is a second lpf
  with its own bias_dac at 1 kHz: the filter sits behind the demodulator, so its noise, flicker
  included, is referred to the bridge through 24.5 and added in power (vn_chain_nv). The clocks
  are held static and a failed DC point falls back to a 400 us transient one (design review,
  Operating points).
- offset: balanced bridge, chopped at code 16, clk high for 50.3% of the period (the duty limit
  of the clk port). offset_post.py takes the exact mean of the demodulated output over the five
  whole periods from 20 to 45 us, over 24.5. At ss_cold the run starts from ngspice's transient
  operating point and the amplifier still settles in the third and fourth periods; the post
  prints the first period's mean less the last's (vos_drift_uv), up to 1.7 uV there and under
  0.05 uV elsewhere (sample 1 at ss_cold read -0.559 uV on 20 to 45 us and -0.511 on 55 to 80 us
  of one 80 us record).
- ripple: balanced bridge, chopped at code 16, 60 us. ripple_post.py takes the peak to peak of
  the output less its one-period running mean over the last four periods (37.5 to 57.5 us), so
  the filter's settling from the unchopped operating point stays out of the figure (design
  review S6). The ripple is the OTA's chopped offset left by the filter, so it needs mismatch.
- stb: the amplifier as in the chain with both choppers in phase A: 235 ohm a side from vdd/2 for
  the bridge and chop_in; on the output, rfb, then chop_out held in phase A (clk high, chop_en
  high) into lpf with 10 pF on each filter output, and the top level's wire load estimates
  (copied; tests/test_stb_wires.py keeps the copy in step with cells/bridge_afe.spice);
  bias_dac from the 1 uA PTAT iref at code 16 gives the OTA its ibias and vcm and the filter its
  currents. The DM loop is broken at the OTA's output pins by Tian's method, injected antisymmetrically;
  T = (Tv Ti - 1)/(Tv + Ti + 2). The CMFB senses the pins inside the cell, so no pin-level break
  cuts the CM loop; its reference vcm enters through a copy of the sense network where the
  output CM does, so T = H/(1 - H) with H the CM transfer from vcm. Both margins are folded into
  (-180, 180].
- ota_ol: xo is the OTA closed as in the chain, whose loaded open-loop gain at 10 Hz feeds the
  row ota_gain. xn is the OTA alone in unity DM feedback through 1 GH inductors with its input CM
  held at vcm, for its offset and input noise. Both on ideal PTAT ibias (7.8 uA at -40 C, 12.6 uA
  at 105 C).
- stb_lpf rebuilds lpf from its leaf cells with lpf's own wiring, because its loops are broken
  inside it by Middlebrook's double injection (a 0 V series probe and a shunt current at each
  break). Keep its wiring in step with cells/lpf.spice. The breaks are the node-1 CM loop (G3's
  sense to the loads of G1 and G3), the output CM loop (G4's sense to G2 and G4), the master's
  CM loop and the tuning loop (vtune to the five cells' follower currents); pm_min_deg is the
  least of the four. tune_amp's level loop is driven from its vcm pin instead and printed apart
  as pm_level_deg (see tune_amp). bias_dac runs from the bench's 1 uA PTAT iref and trim word
  (iref.inc, trim_word.inc) at code 16, and its vcm also sets the input's common mode.
- powerup: vdd, and with it iref, the clock and afe_ctrl's outputs, ramps from 0 in 10 us with
  the clock running, from all nodes at zero (uic). afe_ctrl is held in reset to 12 us and then
  loaded with code 31 and chop_en 1 at 20.3 us (in place at 31.25 us): the highest code draws
  the filter's largest currents. After 200 us it prints idd_ua (the mean current
  over the last ten periods), cm_err_mv (the worst common-mode error of the OTA outputs, node 1
  and the filter outputs) and tune_err_mv, |v(vsp) - v(vsn)| of the master. A tuning loop at a
  rail reads at least I(0)/2 x 250 kOhm = 40 mV there while every common mode is right.
- trim (trim/run.py) and model (model/run.py) are command benches: see the trim procedure and
  the model below.

### Design-review and block benches

- dc_gain: the unchopped amplifier's gain to the OTA outputs (aop - aon), read ahead of chop_out
  because chop_out's small-signal state after a transient operating point is not the settled one.
- lpf_h0: H(0) at N = 0, 16 and 31 as the chord between -50 and +50 mV (the filter's offset drops
  out) and between -245 and +245 mV (full scale), budget 1 +- 0.3%, and the end slopes over the
  last 10 mV, which show the compression.
- lpf_noise: .noise of lpf with bias_dac at code 16, referred to the bridge through 24.5.
- lpf_overload: code 0 (the narrowest linear range) through 2 kOhm with 245 mV plus a
  +-128 mV, 200 kHz square wave (the OTA's 3-sigma offset times 25.5); the output's DC must stay
  within 0.4% of 245 mV.
- clockstop: a 5 mV step at 5 us, clk and clkb held 50 us from 250 us in one of the four static
  states (0: clk low, 1: clk high, 2: both low, 3: both high), released where clkraw is low.
  The reference is the mean over the ten periods before the stop, placed 245 us after the step
  because the filter's overshoot (about 4%) and slow tail last about 200 us.
- chop: chop_in and chop_out per phase: on-resistance, charge per edge and its p/n mismatch,
  edge timing, clock-buffer current. The step is held at 0.1 ns because chop_out's edges come
  about 17 ns after the sources' breakpoints and coarser steps read them 1 to 2 ns off.
- dac: bias_dac's outputs against N with each sink held at a realistic pin voltage (1.0 V for
  itune, itail1 to itail5 and iv, 1.1 V for ibias_ota): monotonicity, steps, compliance, vcm.
- lpf_ac: H(0), fc and Q of lpf at one code.

### Simulation cost

CI's budget is 10,000 s summed over its simulation runs, and the chain transients are most of
it. In a chain transient 72% of the time is device evaluation, and Magic writes one device a
finger: signoff's own extraction of ota_fc holds 278 MOS devices against the schematic's 90, and
chop_in 134 against 54. The chain benches therefore simulate the drawn blocks from
build/extracted_merged/CELL.spice, which `make extracted` writes with layout/extract.tcl and
which each [[cell]] names as its `extracted` netlist. The script flattens the GDS, extracts it
with capacitance only, as signoff does, and has Magic merge parallel fingers of equal W, L and
nets into one device of M copies (ext2spice merge conservative). Each copy is as wide as its
finger, so the models see the widths that they see unmerged; the aggressive merge sums widths.
Merged, ota_fc holds 55 MOS devices and chop_in 54. rfb's resistor units are in series and stay.
The total capacitance is that of signoff's own extraction (3,329.6 fF in ota_fc, 1,264.8 in
chop_in, 236.9 in rfb), and signoff's match of the netlist against the schematic passes.

The script mends three things in Magic's merged netlist:

| what | as Magic writes it | mended |
|---|---|---|
| diffusion area | one finger's area, or the group's whole area, which ngspice multiplies by M (input pair drain: 1,958 um^2 against 65) | each copy gets the group's sum over M, net by net |
| diffusion perimeter | an even share changes what BSIM4 keeps, because it takes the gate width off each perimeter and stops at zero (pfet_01v8_lvt in ota_fc: 2,267 um kept against 2,504) | the sum of what BSIM4 keeps is shared, and the width added back once a copy |
| mismatch | ngspice draws one sample for a device of M copies, with one finger's sigma | mult = M: the kit's models scale vth0's sigma by 1/sqrt(l w mult), the spread of M independent fingers |

On 30 groups of eight w = 4, l = 4 NMOS fingers at tt (one ngspice deck, drain current at
0.8 V gate and 0.9 V drain), the current's sigma was 0.24% with separate fingers, 0.22% with
M = 8 and mult = 8, and 0.60% with M = 8 alone. Merging changes the order in which ngspice
draws, so each mismatch sample is a new draw with the same statistics.

Figures on the circuit of 522b1f5, Magic's per-finger netlist against the merged one
(`signoff sim`, one bench at each corner; offset and ripple over their samples at tt):

| figure | per finger | merged |
|---|---|---|
| stb.pm_dm_deg, pm_cm_deg at tt | 70.181, 68.487 | 70.181, 68.487 |
| stb.pm_dm_deg, pm_cm_deg at ff_cold | 65.632, 63.805 | 65.632, 63.805 |
| noise.vn_nv, vn_chain_nv at tt | 20.802, 22.011 | 20.802, 22.011 |
| noise.vn_nv, vn_chain_nv at ss_hot | 25.069, 26.903 | 25.069, 26.903 |
| ota_ol.dc_gain_db, closed_loop_gain at tt | 100.96, 24.698 | 100.96, 24.698 |
| step.gain, settle_us at tt | 24.569, 41.958 | 24.577, 41.974 |
| step.gain, settle_us at ss_hot | 24.530, 56.835 | 24.538, 56.785 |
| step.gain, settle_us at ss_cold | 24.520, 52.822 | 24.521, 52.823 |
| offset.vos_uv at tt, mean -+ 3 sigma of 12 (sigma) | -27.35 to 22.47 (8.30) | -29.32 to 30.87 (10.03) |
| ripple.ripple_mvpp at tt, mean + 3 sigma of 8 (sigma) | 0.664 (0.165) | 0.722 (0.141) |

The step gain moves by 0.008 at tt and ss_hot, which is the bench's integration error and not
the circuit: the chopped DC gain over 20 to 45 us (the offset deck with the 5 mV step from the
start, tt, no mismatch) read 24.5861 per finger and 24.5971 merged at ngspice's default reltol,
and 24.6346 and 24.6345 at reltol = 1e-4. The offset and ripple statistics differ by their sampling
error, as new draws do: the means by 0.9 (offset) and 1.7 (ripple) standard errors of their
difference, the sigmas by ratios of 1.21 and 0.85, inside the 90% range of an F test on 11 and 7
degrees of freedom.

With the merged netlists, offset and ripple run on KLU without rshunt. On the circuit of
54d0c47 every one of the twelve samples finds its operating point with KLU at each of the five
corners (gmin or source stepping, and at ss_cold ngspice's transient operating point in 14 to
24 s); ripple's eight samples are the first eight of these. Sample 7 on Magic's per-finger
netlist (circuit of 522b1f5) still fails at ff_cold: its transient operating point stops on a
singular matrix at the body network of xlpf.xgm.xmr, the master gm_cell's triode device, whose
well sm hangs on two resistors of about 1 MOhm and otherwise only on reverse-biased junctions,
which carry next to nothing at -40 C. Sparse pivots through it. On the merged netlist of
522b1f5, KLU against Sparse with rshunt: offset at tt -29.39 to 30.94 uV against -29.32 to
30.87, each sample within 0.09 uV; at ss_cold -31.69 to 31.79 uV (KLU). Ripple at ss_cold
moves with its start: sample 7 read 0.270 mV with KLU and 0.316 mV with Sparse, because the two
solvers' transient operating points differ, and the filter's tail over the window was -25.4 mV
against -5.6 mV. On 54d0c47 with both changes, offset at tt reads -27.77 to 25.50 uV (12
samples, 641 s of wall time) and ripple 0.928 mV (8 samples, 412 s).

Time of one run, ngspice's own analysis time, one run at a time on the shared machine (the
per-finger sample is that netlist's own draw):

| run | per finger, Sparse + rshunt | merged, Sparse + rshunt | merged, KLU |
|---|---|---|---|
| offset, tt, sample 1 | 118.0 s | 54.1 s | 49.6 s |
| offset, ss_cold, sample 7 | 144.4 s | 54.2 s | 45.1 s |
| ripple, tt, sample 1 | 118.6 s | 84.1 s | 44.8 s |
| ripple, ss_cold, sample 7 | 143.1 s | 84.2 s | 66.9 s |

The other benches under `signoff sim`, per finger against merged, two runs side by side: step
375 / 185 s at tt, 357 / 173 at ss_hot, 402 / 177 at ss_cold; noise 75 / 48 s at tt; stb 13 / 7
s; ota_ol 27 / 6 s.

Units of the schematic blocks (f7b0db9). gm_cell's tails and loads were eight separate
degenerated units a side, each on its own source node, and bias_dac's DAC bits, 3-unit sinks and
PTAT pair separate instances: 5 x 64 tail and load elements, and 62 MOS in nine groups. Each group is
now one instance with m = mult = its units, and a gm_cell side's eight tail (or load) units
share one source node, which the drawn filter will strap. At nominal the circuit is the same
(the eight nodes sat at one voltage); with mismatch one draw at sigma / sqrt(m) stands for the
sum of m draws, as in the merged extraction above. `signoff sim` at tt, no mismatch, before
and after: step gain 24.578 and settle_us 40.456, idd 487.38 uA, noise 20.802 and chain noise
21.916 nV/rtHz, cutoff 2.1665% (code 11), pm_lpf 64.955 and pm_level 78.257 deg, all
unchanged. One offset sample at tt alone in ngspice: 20.9 s before, 16.3 s after (matrix load
12.97 to 9.18 s); the samples are new draws.

Why ff_cold runs take about twice as long as the other corners (CI of 2685ddd: offset 80.8 s a
run at ff_cold against 33.7 to 49.3 s): ngspice takes 8.4 Newton iterations a time point there
against 4.2 at tt (one offset sample, 45 us). Short runs at ff_cold with parts replaced by
ideal ones: the four filter gm_cells, the tuning master, bias_dac, chop_in, the bridge's
B-source or the clock edge (2 to 10 ns) left it at 8.5 to 9.7; ff at 27 C read 4.2; chop_out
replaced by two resistors read 2.6. Two thirds of the points fall 10 to 30 ns after a clock
edge, while chop_out's RC delay lines and gates switch (1,567 of 2,997 points at ff_cold, 890
of 2,216 at tt). rshunt (1e10 or 1e12) and itl4 = 30 or 100 changed nothing. chop_out is kept
as it is: its timing sets the offset row.

## Trim procedure (trim/)

- One measurement (measure.py) is r(N) = A(10 kHz)/A(DC) of lpf at one code, from one transient
  whose differential input is +V_DC, then -V_DC (the filter settles on each and the end of each
  level is averaged), then a 10 kHz tone. A(DC) is the difference of the two levels over 2 V_DC,
  so the filter's own output offset (unchopped, up to about 16 mV at 3 sigma) drops out (design
  review R6). A(10 kHz) is the tone's amplitude fitted over whole periods after it settles.
- The DC steps are 0.1 V, the tone 10 mV. The filter's G rises with signal level, so a 0.1 V
  tone read r above the small-signal ratio |H(10 kHz)/H(0)| at the same code: +0.78% at tt (code
  14), +0.44% at ss (19), +1.45% at ff (9). The fit window, the settling times, the DC window,
  the source resistance, the time step and the init moved it by under 0.03%; the tone level
  alone moved it (0.02 V: +0.20% at tt; 5 mV: +0.04%). With 10 mV the gap is at most 0.18% (ff,
  code 9); at 5 mV the trimmed code stayed what it was at every corner. A smaller tone would shrink it
  further but leave more of the tester's noise in a five-period fit: with about 0.5 uV/rtHz at
  the output near 10 kHz, an estimate rather than a run, 10 mV carries about 0.3% and 5 mV 0.6%.
  Runs: the trim and its decks varied one at a time on the drawn filter (`signoff sim
  signoff/lpf.toml trim` at the five corners on 8ae647c, and single decks in ngspice). The
  known-answer test (tests/test_trim_measure.py) runs the same stimulus through a Gm-C model
  whose G rises with level, fitted to ff: the 0.1 V tone reads 1.43% high there, 10 mV 0.13%.
- The search (search.py) sets the bits MSB first, each kept while r stays below 1/sqrt(2), since
  r rises with N. Five measurements leave the last code below the threshold and the first above
  it. The sixth measures whichever of the two is not yet known and picks the one nearer the
  threshold in dB. A response that never crosses -3 dB inside the code range, or a pick at a
  rail (0 or 31), is a failed trim.
- The bench (run.py) searches at 27 C, then takes fc by .ac at 27, -40 and 105 C with that code
  and prints fc_err_pct (the worst of the three), measurements, code, and fc at N = 0, 16 and 31
  at 27 C (design review R1 asks fc(0) <= 9 kHz and fc(31) >= 11 kHz). A failed simulation or a
  missing, truncated or garbled record stops it with a non-zero exit and no code.

## Measurement scripts

- afe/wave.py reads ngspice records and fails with RecordError on a missing, empty, truncated
  or non-numeric record, so a measurement that cannot be made is never a zero. window_mean is
  the trapezoid integral over exactly the window, with the record interpolated at its ends.
- The post scripts read the record that their deck wrote in $SIGNOFF_DIR and the deck's printed
  figures in run.log. step_post.py takes levels as means over ten whole clock periods (the last
  ten before the step and the last ten of the record). offset_post.py and ripple_post.py are
  described with their benches. clockstop_post.py prints ref_mv and gain_before, the output's
  extremes and largest deviation during the stop, the held clock levels, settle_us after the
  restart (the whole record, with recovered = 0, when it never settles) and end_err_pct.
- model/run.py runs three decks at the corner: chain_dc (the unchopped chain's DC sweep: A, a3
  and the offset at the OTA outputs, and the unchopped DC gain), chain_tran (the chopped chain at
  +-5 mV, 60 us each: the settling loss s, the offsets and the chopped DC gain, which is the
  model's reference), and lpf (.ac at codes 0 to 31, G1, G4 and G2 alone swept at code 16, and
  G2's gate capacitance at 25 inputs).
  It writes the parameter file, runs the model in Icarus (a DC step, chopped and not, and a
  2.5 kHz tone of 16 mV pp) and prints gain_err_pct and thd_dbc. model/stream.py feeds the
  model one sample a 50 ns step as IEEE doubles, 16 hex digits a line.
- thd_post.py analyses the last two tone periods of thd_chain (150 to 950 us) with the model
  bench's own routine (model/extract.py, tone_harmonics) and prints thd_dbc, hd2_dbc, hd3_dbc
  and the tone's gain.
- model/longnoise.py builds the chopped amplifier's input noise from the noise bench's unchopped
  spectrum (run 3 of the noise deck, 10 Hz to 2 MHz) as the output chopper leaves it: at
  baseband f, the sum over odd k up to 9 of (2/(pi k))^2 (S(|f - k fclk|) + S(f + k fclk)),
  scaled so that its level at 1 kHz is vn_nv. The filter's own noise is not in it.
- tb/run_logic.py runs afe_ctrl's bench at fixed seeds around the model with round parameters
  from tb/model_params.py (not a corner), and the reset test, side by side, and prints
  failures and reset_unknowns.
- doc/plots/plot_datasheet.py draws the datasheet's plots and code table from a run's spec folder
  (`make datasheet-plots RUN=... NAME=...`); doc/plots/plot_layout.py draws the layouts from
  build/gds with the klayout module (`make layout-plots`).
