chop: block bench of chop_in and chop_out

.param vcm={vdd/2}
.param tck=5u
.option reltol=1e-4

vdd  vdd  0 {vdd}
vddq vddq 0 {vdd}
vddo vddo 0 {vdd}
ven  en   0 {vdd}

* clock sources; each instance gets its own 1 kOhm
vclk  clks  0 pulse(0 {vdd} 1u 2n 2n {tck/2-2n} {tck})
vclkb clkbs 0 pulse({vdd} 0 1u 2n 2n {tck/2-2n} {tck})
rck1  clks  ck1  1k
rckb1 clkbs ckb1 1k
rck2  clks  ck2  1k
rckb2 clkbs ckb2 1k
rck3  clks  ck3  1k
rckb3 clkbs ckb3 1k
rck4  clks  ck4  1k
rckb4 clkbs ckb4 1k

* --- Ron, chop_in ---
vri  ri  0 {vcm}
vrop rop 0 {vcm+1m}
vron ron 0 {vcm-1m}
xr1 vdd 0 ck1 ckb1 en ri ri rop ron chop_in

* --- Ron, chop_out, at mid-rail and at the OTA's swing ---
vrip2 rip2 0 {vcm+0.25}
vrin2 rin2 0 {vcm-0.25}
vrop2 rop2 0 {vcm+0.25+1m}
vron2 ron2 0 {vcm-0.25-1m}
xr2 vdd 0 ck2 ckb2 en rip2 rin2 rop2 ron2 chop_out
vrop3 rop3 0 {vcm+1m}
vron3 ron3 0 {vcm-1m}
xr3 vdd 0 ck4 ckb4 en ri ri rop3 ron3 chop_out

* --- charge injection, chop_in: balanced bridge in, Rin to virtual grounds out ---
rb1 vddq qip 350
rb2 qip  0   350
rb3 vddq qin 350
rb4 qin  0   350
xq1 vddq 0 ck3 ckb3 en qip qin qop qon chop_in
rinp qop qvp 10k
rinn qon qvn 10k
vgp qvp 0 {vcm}
vgn qvn 0 {vcm}

* --- charge injection, chop_out: OTA outputs (200 ohm) in, gate load out ---
vop2 oip_s 0 {vcm}
von2 oin_s 0 {vcm}
ro1 oip_s oip 200
ro2 oin_s oin 200
xq2 vddo 0 ck4 ckb4 en oip oin oop oon chop_out
cl1 oop 0 50f
cl2 oon 0 50f

.save v(vdd) i(vddq) i(vddo) i(vrop) i(vron) i(vrop2) i(vron2) i(vrop3) i(vron3)
+ i(vgp) i(vgn) i(vop2) i(von2) v(ck3) v(ckb3)
+ v(xq1.pha) v(xq1.pham) v(xq1.phb) v(xq1.phbm)
+ v(xq2.pha) v(xq2.pham) v(xq2.phb) v(xq2.phbm)

.control
set num_threads=1
tran 0.1n 6.4u 0 0.1n
meas tran vddv avg v(vdd) from=1u to=2u
let vh = vddv/2

* Ron per gate: straight gates (a: inp-outp, b: inn-outn) in phase A, crossed (c: inp-outn,
* d: inn-outp) in phase B
meas tran ia_p avg i(vrop) from=2.4u to=2.6u
meas tran ia_n avg i(vron) from=2.4u to=2.6u
meas tran ib_p avg i(vrop) from=4.9u to=5.1u
meas tran ib_n avg i(vron) from=4.9u to=5.1u
let ron_in_a = 1m/abs(ia_p)
let ron_in_b = 1m/abs(ia_n)
let ron_in_c = 1m/abs(ib_n)
let ron_in_d = 1m/abs(ib_p)
echo "ron_in_a_ohm = $&ron_in_a"
echo "ron_in_b_ohm = $&ron_in_b"
echo "ron_in_c_ohm = $&ron_in_c"
echo "ron_in_d_ohm = $&ron_in_d"
let ron_in_max = max(vecmax(ron_in_a), max(ron_in_b, max(ron_in_c, ron_in_d)))
echo "ron_in_max_ohm = $&ron_in_max"

* chop_out at +-250 mV: phase A straight, phase B crossed (outp=inn: 500 mV across, skip)
meas tran oa_p avg i(vrop2) from=2.4u to=2.6u
meas tran oa_n avg i(vron2) from=2.4u to=2.6u
let ron_out_hi = 1m/abs(oa_p)
let ron_out_lo = 1m/abs(oa_n)
echo "ron_out_vcm+250m_ohm = $&ron_out_hi"
echo "ron_out_vcm-250m_ohm = $&ron_out_lo"
meas tran oc_a avg i(vrop3) from=2.4u to=2.6u
meas tran oc_b avg i(vron3) from=4.9u to=5.1u
let ron_out_a = 1m/abs(oc_a)
let ron_out_c = 1m/abs(oc_b)
echo "ron_out_a_vcm_ohm = $&ron_out_a"
echo "ron_out_c_vcm_ohm = $&ron_out_c"

* injected charge per edge into each virtual ground (A->B at 3.5 us, B->A at 6 us)
meas tran qp_ab integ i(vgp) from=3.49u to=3.8u
meas tran qn_ab integ i(vgn) from=3.49u to=3.8u
meas tran qp_ba integ i(vgp) from=5.99u to=6.3u
meas tran qn_ba integ i(vgn) from=5.99u to=6.3u
let q_in_ab_fc = 1e15*qp_ab
let q_in_ba_fc = 1e15*qp_ba
let qmis_in_ab = 1e15*(qp_ab - qn_ab)
let qmis_in_ba = 1e15*(qp_ba - qn_ba)
echo "q_in_p_ab_fc = $&q_in_ab_fc"
echo "q_in_p_ba_fc = $&q_in_ba_fc"
echo "qmis_in_ab_fc = $&qmis_in_ab"
echo "qmis_in_ba_fc = $&qmis_in_ba"
meas tran q2p_ab integ i(vop2) from=3.49u to=3.8u
meas tran q2n_ab integ i(von2) from=3.49u to=3.8u
let qmis_out_ab = 1e15*(q2p_ab - q2n_ab)
echo "qmis_out_ab_fc = $&qmis_out_ab"

* phase timing of chop_in (xq1) over the period 1 us .. 6 us
meas tran a_on  when v(xq1.pha)=$&vh rise=1 from=0.5u
meas tran a_off when v(xq1.pha)=$&vh fall=1 from=3u
meas tran am_off when v(xq1.pham)=$&vh rise=1 from=3u
meas tran b_on  when v(xq1.phb)=$&vh rise=1 from=3u
meas tran bm_on when v(xq1.phbm)=$&vh fall=1 from=3u
meas tran b_off when v(xq1.phb)=$&vh fall=1 from=5.5u
meas tran bm_off when v(xq1.phbm)=$&vh rise=1 from=5.5u
meas tran a_on2 when v(xq1.pha)=$&vh rise=1 from=5.5u
meas tran am_on2 when v(xq1.pham)=$&vh fall=1 from=5.5u
let t_a_ns = 1e9*(a_off - a_on)
let t_b_ns = 1e9*(b_off - b_on)
let asym_ns = t_a_ns - t_b_ns
let dead_ab_ns = 1e9*(min(b_on, bm_on) - max(a_off, am_off))
let dead_ba_ns = 1e9*(min(a_on2, am_on2) - max(b_off, bm_off))
let duty_err_pct = 100*(t_a_ns - t_b_ns)/5000
let dly_ab_ns = 1e9*(b_on - 3.5u)
let dly_ba_ns = 1e9*(a_on2 - 6u)
echo "in_t_a_ns = $&t_a_ns"
echo "in_t_b_ns = $&t_b_ns"
echo "in_asym_ns = $&asym_ns"
echo "in_duty_err_pct = $&duty_err_pct"
echo "in_dead_ab_ns = $&dead_ab_ns"
echo "in_dead_ba_ns = $&dead_ba_ns"
echo "in_delay_ab_ns = $&dly_ab_ns"
echo "in_delay_ba_ns = $&dly_ba_ns"

* phase timing of chop_out (xq2)
meas tran oa_on  when v(xq2.pha)=$&vh rise=1 from=0.5u
meas tran oa_off when v(xq2.pha)=$&vh fall=1 from=3u
meas tran ob_on  when v(xq2.phb)=$&vh rise=1 from=3u
meas tran ob_off when v(xq2.phb)=$&vh fall=1 from=5.5u
meas tran oam_off when v(xq2.pham)=$&vh rise=1 from=3u
meas tran obm_on when v(xq2.phbm)=$&vh fall=1 from=3u
meas tran oa_on2 when v(xq2.pha)=$&vh rise=1 from=5.5u
let ot_a_ns = 1e9*(oa_off - oa_on)
let ot_b_ns = 1e9*(ob_off - ob_on)
let oasym_ns = ot_a_ns - ot_b_ns
let odead_ab_ns = 1e9*(min(ob_on, obm_on) - max(oa_off, oam_off))
let odly_ab_ns = 1e9*(ob_on - b_on)
let odly_ba_ns = 1e9*(oa_on2 - a_on2)
echo "out_t_a_ns = $&ot_a_ns"
echo "out_t_b_ns = $&ot_b_ns"
echo "out_asym_ns = $&oasym_ns"
echo "out_dead_ab_ns = $&odead_ab_ns"
echo "out_delay_vs_in_ab_ns = $&odly_ab_ns"
echo "out_delay_vs_in_ba_ns = $&odly_ba_ns"

* clock-logic supply current (xq1 with the bridge current vdd/350 taken out; xq2 alone)
meas tran iq1 avg i(vddq) from=1u to=6u
meas tran iq2 avg i(vddo) from=1u to=6u
let i_in_ua = 1e6*(-iq1 - vddv/350)
let i_out_ua = -1e6*iq2
echo "idd_chop_in_ua = $&i_in_ua"
echo "idd_chop_out_ua = $&i_out_ua"
.endc
.end
