lpf_loops: step responses of the Gm-C filter's feedback loops at code 16, overshoot and settling (design review)
.param code = 16 rsrc = 2k
.param scale = 1
.param step_in = 0 step_n1 = 0 step_out = 0 step_master = 0 step_tune = 0 step_ref = 0
.param gref = 0 vcm0 = 0.9
Vdd vdd 0 {vdd}
.include benches/lpf_fixture.inc

* STEPS
* Only lpf-level nets are touched, so the deck runs unchanged on the flat extracted lpf.
Vdc vd 0 DC 0 PULSE(0 {scale*step_in} 20u 10n 10n 1 2)
I1p 0 xlpf.n1p DC 0 PULSE(0 {scale*step_n1} 5u 10n 10n 1 2)
I1n 0 xlpf.n1n DC 0 PULSE(0 {scale*step_n1} 5u 10n 10n 1 2)
I2p 0 outp DC 0 PULSE(0 {scale*step_out} 5u 10n 10n 1 2)
I2n 0 outn DC 0 PULSE(0 {scale*step_out} 5u 10n 10n 1 2)
I3p 0 xlpf.vsp DC 0 PULSE(0 {scale*step_master} 5u 10n 10n 1 2)
I3n 0 xlpf.vsn DC 0 PULSE(0 {scale*step_master} 5u 10n 10n 1 2)
I4p 0 xlpf.vsp DC 0 PULSE(0 {scale*step_tune} 5u 10n 10n 1 2)
I4n xlpf.vsn 0 DC 0 PULSE(0 {scale*step_tune} 5u 10n 10n 1 2)
* vcm held at its own operating point through 1 kOhm, and stepped, for the level loop only.
* The divider's 280 kOhm and 1.8 pF would round a current step over about 1 us, as slow as
* the loop itself.
Vref vtarget 0 DC {vcm0} PULSE({vcm0} {vcm0 + scale*step_ref} 5u 10n 10n 1 2)
Gref 0 vcm vtarget vcm {gref}

.options method=gear
.save v(outp) v(outn) v(vcm) v(xlpf.cm1) v(xlpf.cm2) v(xlpf.cmm) v(xlpf.vtune) v(xlpf.vrp) v(xlpf.vrn)
.control
set num_threads=1
op
let vc = v(vcm)
alterparam vcm0 = $&vc

foreach k 1 2 3 4 5 6
  set t0 = 5u
  set tmax = 5n

  * The filter itself, from a differential input step
  if $k = 1
    set loop = lpf
    alterparam step_in = 5m
    set obs = v(outp)-v(outn)
    set t0 = 20u
    set tend = 220u
    set tmax = 50n
  end

  * Common-mode loops: a current step into both sides of the node, read at the cm net. The
  * injected current sums with the loads' current, so v(cm) follows T/(1+T) of the loop as
  * stb_lpf breaks it. The node's own CM only bumps and returns, and has no overshoot to read.
  if $k = 2
    set loop = cm1
    alterparam step_n1 = 100n
    set obs = v(xlpf.cm1)
    set tend = 65u
  end
  if $k = 3
    set loop = cm2
    alterparam step_out = 40n
    set obs = v(xlpf.cm2)
    set tend = 65u
  end
  if $k = 4
    set loop = cmm
    alterparam step_master = 40n
    set obs = v(xlpf.cmm)
    set tend = 65u
  end

  * Tuning loop: a differential step of the master's reference current
  if $k = 5
    set loop = tune
    alterparam step_tune = 4n
    set obs = v(xlpf.vtune)
    set tend = 105u
    set tmax = 20n
  end

  * Level loop: its reference is vcm, and (vrp + vrn)/2 is the sensed midpoint vm. A current
  * into vrp only moves vm while the loop recovers, and vrp - vrn is fixed by the iv sink.
  if $k = 6
    set loop = level
    alterparam step_ref = 5m
    alterparam gref = 1m
    set obs = (v(xlpf.vrp)+v(xlpf.vrn))/2
    set tend = 45u
  end

  reset
  tran 1n $tend 0 $tmax

  * settled levels before and after
  let t0 = $t0
  let tend = $tend
  let tb = t0 - 4u
  let tf = tend - (tend - t0)/4
  let y = $obs
  let before = (time ge tb)*(time le t0)
  let settled = time ge tf
  let y0 = mean(y*before)/mean(before)
  let y1 = mean(y*settled)/mean(settled)
  let dy = (y1 - y0)*1000
  let yn = (y - y0)/(y1 - y0)

  * overshoot, the first dip after the peak, 2% settling
  let n = length(yn)
  let idx = vector(n)
  let after = time gt t0
  let ypk = vecmax(yn*after)
  let atpk = (yn*after) ge ypk
  let ipk = floor(mean(atpk*idx)/mean(atpk))
  let post = idx ge ipk
  let os = (ypk - 1)*100
  let under = (1 - vecmin(yn*post + 2*(1 - post)))*100
  let outside = abs(yn - 1) gt 0.02
  let ts = (time[vecmax(outside*idx)] - t0)*1e6

  * Phase margin of the second-order loop with this overshoot. A response without overshoot
  * reads as the critically damped 76 deg, a lower bound.
  let zeta = 1
  if os > 0.01
    let lnos = ln(os/100)
    let zeta = -lnos/sqrt(pi*pi + lnos*lnos)
  end
  if zeta > 1
    let zeta = 1
  end
  let pm = 180/pi*atan(2*zeta/sqrt(sqrt(1 + 4*zeta*zeta*zeta*zeta) - 2*zeta*zeta))

  echo "{$loop}_step_mv = $&dy"
  echo "{$loop}_os_pct = $&os"
  echo "{$loop}_under_pct = $&under"
  echo "{$loop}_settle_us = $&ts"
  echo "{$loop}_pm_est_deg = $&pm"
  if $k = 1
    let q = 1/(2*zeta)
    let osq = 100*exp(-pi)
    echo "lpf_q_est = $&q"
    echo "lpf_os_ideal_pct = $&osq"
  end

  alterparam step_in = 0
  alterparam step_n1 = 0
  alterparam step_out = 0
  alterparam step_master = 0
  alterparam step_tune = 0
  alterparam step_ref = 0
  alterparam gref = 0
  destroy all
end
.endc
.end
