out_offset: the chopped chain's output offset with the filter's own, balanced bridge
.param drarm = 0 tstep = 1 tedge = 1u duty = 0.5 chop = 1 code = 16
Vdd vdd 0 {vdd}
Vbr vbr 0 {vdd}
.include benches/chain_fixture.inc
.include benches/chain_word.inc
.options method=gear klu
.save v(outp) v(outn) v(xdut.cop) v(xdut.con)
.control
set num_threads=1
tran 100n 300u 0 100n
let vod = v(outp) - v(outn)
* lpf takes chop_out's outputs crossed: its input is con - cop
let vid = v(xdut.con) - v(xdut.cop)

* means over whole chopper periods
meas tran vod_avg avg vod from=200u to=300u
meas tran vod_early avg vod from=200u to=250u
meas tran vod_late avg vod from=250u to=300u
meas tran vid_avg avg vid from=200u to=300u

* chain output, and its split at the filter input taking the filter's DC gain as 1
let out_mv = vod_avg * 1e3
let out_uv = vod_avg / 24.5 * 1e6
let out_settle_uv = (vod_late - vod_early) / 24.5 * 1e6
let amp_uv = vid_avg / 24.5 * 1e6
let lpf_uv = (vod_avg - vid_avg) / 24.5 * 1e6
echo "out_mv = $&out_mv"
echo "out_uv = $&out_uv"
echo "out_settle_uv = $&out_settle_uv"
echo "amp_uv = $&amp_uv"
echo "lpf_uv = $&lpf_uv"
.endc
.end
