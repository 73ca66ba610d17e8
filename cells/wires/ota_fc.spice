* ---- wire load estimates (until drawn) ------------------------------------------------------
* wire load estimate: stage-1 outputs to the stage-2 gates and Cc
Cw_o1p o1p vss 10f
Cw_o1n o1n vss 10f
* wire load estimate: folding nodes across the input-pair array
Cw_f1p f1p vss 15f
Cw_f1n f1n vss 15f
* wire load estimate: outputs to the CMFB sense resistors and the pins
Cw_vop vop vss 20f
Cw_von von vss 20f
* wire load estimate: CM sense and reference nodes to the CMFB pair gates (equal)
Cw_vcms vcms vss 5f
Cw_vcmr vcmr vss 5f
* wire load estimate: input gates across the common-centroid array
Cw_vip vip vss 10f
Cw_vin vin vss 10f
