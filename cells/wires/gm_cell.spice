* wire load estimate: the pair's sources to the degeneration
Cw_s1  s1  vss 5f
Cw_s2  s2  vss 5f
* wire load estimate: outputs to the cascodes and the sense pairs
Cw_op  vop vss 10f
Cw_on  von vss 10f
* wire load estimate: load gates
Cw_cmc cmc vss 10f
