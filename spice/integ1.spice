.subckt integ1 inp inn ladp ladn dacp dacn x2p x2n sm st cm45 x1p x1n m1 m1b m2 m2b ib cmo vdd vss
xcore xp xn x1p x1n m1 m1b m2 m2b ib cmo vdd vss integ1_core

* input resistors, 400 kohm
xr1p inp ap vss sky130_fd_pr__res_high_po w=1.41 l=1733
xr1n inn an vss sky130_fd_pr__res_high_po w=1.41 l=1733
* sm: 150 ohm against 400 kohm, 0.04 % gain
xsmp ap sm xp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xsmn an sm xn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1

* test-mode input from the ladder
xr1tp ladp bp vss sky130_fd_pr__res_high_po w=1.41 l=1733
xr1tn ladn bn vss sky130_fd_pr__res_high_po w=1.41 l=1733
xstp bp st xp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xstn bn st xn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1

* feedback dac: bit high pulls xp toward vss, so dacn feeds xp
xrdp dacn xp vss sky130_fd_pr__res_high_po w=1.41 l=1733
xrdn dacp xn vss sky130_fd_pr__res_high_po w=1.41 l=1733

* integrating capacitors, 3.26 pf, k1 = 0.25
xc1p x1p xp sky130_fd_pr__cap_mim_m3_1 w=40.2 l=40.2
xc1n x1n xn sky130_fd_pr__cap_mim_m3_1 w=40.2 l=40.2

* resonator, a T network of 2 Mohm and 1 Mohm with 33.6 kohm legs, 63 Mohm in all
* The legs go to cm45 rather than across, so the 0.35 V between X2 and X
* drops on the outer resistors and carries almost no common-mode current into X.
xrap x2n tp vss sky130_fd_pr__res_high_po w=0.35 l=2009
xrbp tp xp vss sky130_fd_pr__res_high_po w=0.35 l=1004
xrcp tp cm45 vss sky130_fd_pr__res_high_po w=0.69 l=70.8
xran x2p tn vss sky130_fd_pr__res_high_po w=0.35 l=2009
xrbn tn xn vss sky130_fd_pr__res_high_po w=0.35 l=1004
xrcn tn cm45 vss sky130_fd_pr__res_high_po w=0.69 l=70.8

* wire estimate, summing nodes
cwxp xp vss 15f
cwxn xn vss 15f
.ends integ1
