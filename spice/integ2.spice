.subckt integ2 x1p x1n x2p x2n ib cmo vdd vss
xr1 x1p sp vss sky130_fd_pr__res_high_po w=0.35 l=410 $ 400 kohm
xr2 x1n sn vss sky130_fd_pr__res_high_po w=0.35 l=410
xc1 sp x2p sky130_fd_pr__cap_mim_m3_1 w=37.2 l=37.2 $ 2.80 pF, k2 = 0.29
xc2 sn x2n sky130_fd_pr__cap_mim_m3_1 w=37.2 l=37.2
xota sn sp x2p x2n x2p x2n ib cmo vdd vss ota2

* wire estimates, bottom plates on the outputs
cw1 sp vss 20f
cw2 sn vss 20f
cw3 x2p vss 40f
cw4 x2n vss 40f
.ends
