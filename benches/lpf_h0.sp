lpf_h0: the filter's DC gain at codes 0, 16 and 31, near zero and at full scale (make lpf_h0)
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
  * 5 mV steps: -245, -235, -50, 50, 235, 245 mV are points 0, 2, 39, 59, 96, 98
  dc Vdc -0.245 0.245 0.005
  let vo = v(outp) - v(outn)
  let h0 = (vo[59] - vo[39]) / 0.1
  let hfs = (vo[98] - vo[0]) / 0.49
  let hp = (vo[98] - vo[96]) / 0.01
  let hm = (vo[2] - vo[0]) / 0.01
  echo "h0_n$n = $&h0"
  echo "h0_fs_n$n = $&hfs"
  echo "h0_pos_n$n = $&hp"
  echo "h0_neg_n$n = $&hm"
  let errs = vector(2)
  let errs[0] = abs(h0 - 1) * 100
  let errs[1] = abs(hfs - 1) * 100
  let err = vecmax(errs)
  if err > worst
    let worst = err
  end
end
echo "h0_err_pct = $&worst"
.endc
.end
