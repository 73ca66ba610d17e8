step: the whole chain amplifies a bridge step (rows gain, function_tt, function)
* One arm of a balanced bridge grows by 3.911 ohm (5.00 mV open-circuit at 1.8 V, 4.50 mV at
* 1.62 V) with a 1 us edge; the chain runs chopped at code 16 (the reset code). The post
* script takes gain = delta(outp - outn)/dvoc over ten whole clock periods before the step
* and at the end, and settle_us = time until the output stays within 5% of 24.5 * dvoc.
.param drarm = 3.911
.include benches/step_run.inc
.end
