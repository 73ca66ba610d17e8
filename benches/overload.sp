overload: the step bench at +10 mV full scale (design review R2; make overload)
* As the step bench, but the arm grows by 8.75 ohm: 10.0 mV open-circuit at 1.62 V, the
* full scale at the headroom corner (ss_cold); G1 then sees 245 mV plus the chopped offset.
.param drarm = 8.75
.include benches/step_run.inc
.end
