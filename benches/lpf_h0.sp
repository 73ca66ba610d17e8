lpf_h0: the filter's DC gain at codes 0, 16 and 31 (design review R7; make lpf_h0)
* lpf with bias_dac; H(0) from two DC points, +-50 mV differential, so the filter's own
* offset drops out. H(0) = 1 - go/G is a term of the gain row (0.3% in its budget).
.param code = 16 rsrc = 1k
Vdd vdd 0 {vdd}
.include benches/lpf_fixture.inc
Vdc vd 0 DC 0
.control
set num_threads=1
let worst = 0
foreach n 0 16 31
  alterparam code = $n
  reset
  dc Vdc -0.05 0.05 0.1
  let vo = v(outp) - v(outn)
  let h0 = (vo[1] - vo[0]) / 0.1
  let err = abs(h0 - 1) * 100
  if err > worst
    let worst = err
  end
  echo "h0_n$n = $&h0"
end
echo "h0_err_pct = $&worst"
.endc
.end
