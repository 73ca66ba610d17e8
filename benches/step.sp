step: the whole chain amplifies a bridge step (rows gain, function_tt, function)
.param drarm = 3.911
.include benches/step_run.inc
.end
