.subckt rfb b inp inn vgp vgn outp outn
* P SIDE
* unit 1.41 x 44.90 um, 10.6 kohm; Rin = 2 series x 2 parallel units = 1 unit
XRIp1 inp rip1 b sky130_fd_pr__res_high_po w=1.41 l=44.90
XRIp2 rip1 vgp b sky130_fd_pr__res_high_po w=1.41 l=44.90
XRIp3 inp rip2 b sky130_fd_pr__res_high_po w=1.41 l=44.90
XRIp4 rip2 vgp b sky130_fd_pr__res_high_po w=1.41 l=44.90
* Rf = 25 series + 4 parallel units: Rf/Rin = 101/4 by count
XRFp01 vgp rfp1 b sky130_fd_pr__res_high_po w=1.41 l=44.90
XRFp02 rfp1 rfp2 b sky130_fd_pr__res_high_po w=1.41 l=44.90
XRFp03 rfp2 rfp3 b sky130_fd_pr__res_high_po w=1.41 l=44.90
XRFp04 rfp3 rfp4 b sky130_fd_pr__res_high_po w=1.41 l=44.90
XRFp05 rfp4 rfp5 b sky130_fd_pr__res_high_po w=1.41 l=44.90
XRFp06 rfp5 rfp6 b sky130_fd_pr__res_high_po w=1.41 l=44.90
XRFp07 rfp6 rfp7 b sky130_fd_pr__res_high_po w=1.41 l=44.90
XRFp08 rfp7 rfp8 b sky130_fd_pr__res_high_po w=1.41 l=44.90
XRFp09 rfp8 rfp9 b sky130_fd_pr__res_high_po w=1.41 l=44.90
XRFp10 rfp9 rfp10 b sky130_fd_pr__res_high_po w=1.41 l=44.90
XRFp11 rfp10 rfp11 b sky130_fd_pr__res_high_po w=1.41 l=44.90
XRFp12 rfp11 rfp12 b sky130_fd_pr__res_high_po w=1.41 l=44.90
XRFp13 rfp12 rfp13 b sky130_fd_pr__res_high_po w=1.41 l=44.90
XRFp14 rfp13 rfp14 b sky130_fd_pr__res_high_po w=1.41 l=44.90
XRFp15 rfp14 rfp15 b sky130_fd_pr__res_high_po w=1.41 l=44.90
XRFp16 rfp15 rfp16 b sky130_fd_pr__res_high_po w=1.41 l=44.90
XRFp17 rfp16 rfp17 b sky130_fd_pr__res_high_po w=1.41 l=44.90
XRFp18 rfp17 rfp18 b sky130_fd_pr__res_high_po w=1.41 l=44.90
XRFp19 rfp18 rfp19 b sky130_fd_pr__res_high_po w=1.41 l=44.90
XRFp20 rfp19 rfp20 b sky130_fd_pr__res_high_po w=1.41 l=44.90
XRFp21 rfp20 rfp21 b sky130_fd_pr__res_high_po w=1.41 l=44.90
XRFp22 rfp21 rfp22 b sky130_fd_pr__res_high_po w=1.41 l=44.90
XRFp23 rfp22 rfp23 b sky130_fd_pr__res_high_po w=1.41 l=44.90
XRFp24 rfp23 rfp24 b sky130_fd_pr__res_high_po w=1.41 l=44.90
XRFp25 rfp24 rfp25 b sky130_fd_pr__res_high_po w=1.41 l=44.90
XRFp26 rfp25 outp b sky130_fd_pr__res_high_po w=1.41 l=44.90
XRFp27 rfp25 outp b sky130_fd_pr__res_high_po w=1.41 l=44.90
XRFp28 rfp25 outp b sky130_fd_pr__res_high_po w=1.41 l=44.90
XRFp29 rfp25 outp b sky130_fd_pr__res_high_po w=1.41 l=44.90
* Cf 40 fF: cancels the input pole and Rf's lag; 50 fF lifts ss_cold's DM gain to 0 dB past crossover, 32 fF costs 10 deg
XCFp vgp outp sky130_fd_pr__cap_mim_m3_1 w=4.50 l=4.50

* N SIDE
* unit 1.41 x 44.90 um, 10.6 kohm; Rin = 2 series x 2 parallel units = 1 unit
XRIn1 inn rin1 b sky130_fd_pr__res_high_po w=1.41 l=44.90
XRIn2 rin1 vgn b sky130_fd_pr__res_high_po w=1.41 l=44.90
XRIn3 inn rin2 b sky130_fd_pr__res_high_po w=1.41 l=44.90
XRIn4 rin2 vgn b sky130_fd_pr__res_high_po w=1.41 l=44.90
* Rf = 25 series + 4 parallel units: Rf/Rin = 101/4 by count
XRFn01 vgn rfn1 b sky130_fd_pr__res_high_po w=1.41 l=44.90
XRFn02 rfn1 rfn2 b sky130_fd_pr__res_high_po w=1.41 l=44.90
XRFn03 rfn2 rfn3 b sky130_fd_pr__res_high_po w=1.41 l=44.90
XRFn04 rfn3 rfn4 b sky130_fd_pr__res_high_po w=1.41 l=44.90
XRFn05 rfn4 rfn5 b sky130_fd_pr__res_high_po w=1.41 l=44.90
XRFn06 rfn5 rfn6 b sky130_fd_pr__res_high_po w=1.41 l=44.90
XRFn07 rfn6 rfn7 b sky130_fd_pr__res_high_po w=1.41 l=44.90
XRFn08 rfn7 rfn8 b sky130_fd_pr__res_high_po w=1.41 l=44.90
XRFn09 rfn8 rfn9 b sky130_fd_pr__res_high_po w=1.41 l=44.90
XRFn10 rfn9 rfn10 b sky130_fd_pr__res_high_po w=1.41 l=44.90
XRFn11 rfn10 rfn11 b sky130_fd_pr__res_high_po w=1.41 l=44.90
XRFn12 rfn11 rfn12 b sky130_fd_pr__res_high_po w=1.41 l=44.90
XRFn13 rfn12 rfn13 b sky130_fd_pr__res_high_po w=1.41 l=44.90
XRFn14 rfn13 rfn14 b sky130_fd_pr__res_high_po w=1.41 l=44.90
XRFn15 rfn14 rfn15 b sky130_fd_pr__res_high_po w=1.41 l=44.90
XRFn16 rfn15 rfn16 b sky130_fd_pr__res_high_po w=1.41 l=44.90
XRFn17 rfn16 rfn17 b sky130_fd_pr__res_high_po w=1.41 l=44.90
XRFn18 rfn17 rfn18 b sky130_fd_pr__res_high_po w=1.41 l=44.90
XRFn19 rfn18 rfn19 b sky130_fd_pr__res_high_po w=1.41 l=44.90
XRFn20 rfn19 rfn20 b sky130_fd_pr__res_high_po w=1.41 l=44.90
XRFn21 rfn20 rfn21 b sky130_fd_pr__res_high_po w=1.41 l=44.90
XRFn22 rfn21 rfn22 b sky130_fd_pr__res_high_po w=1.41 l=44.90
XRFn23 rfn22 rfn23 b sky130_fd_pr__res_high_po w=1.41 l=44.90
XRFn24 rfn23 rfn24 b sky130_fd_pr__res_high_po w=1.41 l=44.90
XRFn25 rfn24 rfn25 b sky130_fd_pr__res_high_po w=1.41 l=44.90
XRFn26 rfn25 outn b sky130_fd_pr__res_high_po w=1.41 l=44.90
XRFn27 rfn25 outn b sky130_fd_pr__res_high_po w=1.41 l=44.90
XRFn28 rfn25 outn b sky130_fd_pr__res_high_po w=1.41 l=44.90
XRFn29 rfn25 outn b sky130_fd_pr__res_high_po w=1.41 l=44.90
* Cf 40 fF: cancels the input pole and Rf's lag; 50 fF lifts ss_cold's DM gain to 0 dB past crossover, 32 fF costs 10 deg
XCFn vgn outn sky130_fd_pr__cap_mim_m3_1 w=4.50 l=4.50

.ends rfb
