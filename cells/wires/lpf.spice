* wire load estimate: node 1 across the capacitor array
Cw_n1p n1p vss 50f
Cw_n1n n1n vss 50f
* wire load estimate: vtune to the five cells
Cw_vt vtune vss 100f
