overload: the step bench at +10 mV full scale (design review R2; make overload)
.param drarm = 8.75
.include benches/step_run.inc
.end
