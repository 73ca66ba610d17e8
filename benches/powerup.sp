powerup: start-up from zero supply and the IP's supply current (rows idd, startup)
.param drarm = 0 tstep = 1 tedge = 1u duty = 0.5 chop = 1 code = 16
Vdd vdd 0 DC {vdd} PWL(0 0 10u {vdd})
Vbr vbr 0 DC {vdd} PWL(0 0 10u {vdd})
.include benches/chain_fixture.inc
.options method=gear klu rshunt=1e12
* rshunt: 1 TOhm from every node to ground, 1 pA at 1 V. Without it the run at ss_hot held its
* step near 1 ns from about 31 us on (a Newton failure at each try of a longer step) and did not
* finish in 30 minutes; with it the 200 us take 3.6 minutes
.save v(vdd) i(Vdd) v(xdut.aop) v(xdut.aon) v(outp) v(outn) v(xdut.xlpf.n1p) v(xdut.xlpf.n1n) v(xdut.xlpf.vtune) v(xdut.xlpf.vsp) v(xdut.xlpf.vsn)
.control
set num_threads=1
tran 100n 200u 0 100n uic
meas tran iavg avg i(Vdd) from=150u to=200u
let cmo = (v(xdut.aop) + v(xdut.aon))/2
let cm1 = (v(xdut.xlpf.n1p) + v(xdut.xlpf.n1n))/2
let cmf = (v(outp) + v(outn))/2
meas tran cm_ota avg cmo from=150u to=200u
meas tran cm_n1 avg cm1 from=150u to=200u
meas tran cm_out avg cmf from=150u to=200u
let terr = v(xdut.xlpf.vsp) - v(xdut.xlpf.vsn)
meas tran terr_avg avg terr from=150u to=200u
meas tran vt_tran avg v(xdut.xlpf.vtune) from=150u to=200u
let half = v(vdd)[length(v(vdd)) - 1] / 2
let e1 = abs(cm_ota - half)
let e2 = abs(cm_n1 - half)
let e3 = abs(cm_out - half)
let emax = e1
if e2 > emax
  let emax = e2
end
if e3 > emax
  let emax = e3
end
let idd = -iavg * 1e6
let cmerr = emax * 1e3
echo "idd_ua = $&idd"
echo "cm_err_mv = $&cmerr"
let tuneerr = abs(terr_avg) * 1e3
echo "tune_err_mv = $&tuneerr"
.endc
.end
