lpf_noise: the filter's input noise referred to the bridge (design review R8; make lpf_noise)
* lpf with bias_dac at code 16; .noise at outp - outn referred to the filter's input, then
* divided by the amplifier's gain of 24.5 to refer it to the bridge. Reported beside the
* amplifier's own figure (bench noise); the budget is 10 nV/rtHz at 1 kHz.
.param code = 16 rsrc = 1k
Vdd vdd 0 {vdd}
.include benches/lpf_fixture.inc
Vdc vd 0 DC 0 AC 1
.control
set num_threads=1
noise v(outp, outn) Vdc lin 2 1k 2k
setplot noise1
let vin = inoise_spectrum[0] * 1e9
let vbr = vin / 24.5
echo "vn_lpf_in_nv = $&vin"
echo "vn_lpf_bridge_nv = $&vbr"
.endc
.end
