* virtual-ground wires, estimate
Cw_vgp vgp b 5f
Cw_vgn vgn b 5f
