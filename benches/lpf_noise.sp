lpf_noise: the filter's input noise referred to the bridge (design review R8; make lpf_noise)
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
