chop_in_noise: input noise of the amplifier with chop_in drawn (row noise of chop_in.toml)
* chop_en = 0 holds both choppers in phase A: bridge, chop_in, rfb around ota_fc, chop_out,
* loaded by lpf as in the chain. .noise refers the noise at lpf's input to Vsig, in series
* with the bridge. ngspice has no periodic noise analysis, so the chopped figure is the
* square-wave demodulation estimate vn^2 = sum over k = 1,3,5,7,9 of 8/(pi^2 k^2) S(k*200 kHz),
* S the input-referred PSD (the weights sum to 0.96 of a white floor in power).
.param drarm = 0 tstep = 1 tedge = 1u duty = 0.5 chop = 0 code = 16
Vdd vdd 0 {vdd}
Vbr vbr 0 {vdd}
.include benches/leaves.inc
.include benches/chain_fixture.inc
.control
set num_threads=1
noise v(xdut.con, xdut.cop) Vsig lin 9 200k 1.8meg
setplot noise1
let s = inoise_spectrum * inoise_spectrum
let pi2 = 3.14159265358979 * 3.14159265358979
let vn2 = 8/pi2 * (s[0] + s[2]/9 + s[4]/25 + s[6]/49 + s[8]/81)
let vn = sqrt(vn2) * 1e9
let s1 = inoise_spectrum[0] * 1e9
echo "vn_nv = $&vn"
echo "vn_200k_nv = $&s1"
.endc
.end
