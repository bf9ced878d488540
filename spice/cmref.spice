.subckt cmref vref cm65 cm80 vss
* 10 kohm units of res_high_po; 18 units take 5 uA from 0.9 V
xr1 vref cm80a vss sky130_fd_pr__res_high_po w=0.35 l=9.8
xr2 cm80a cm80 vss sky130_fd_pr__res_high_po w=0.35 l=9.8
xr3 cm80 cm65a vss sky130_fd_pr__res_high_po w=0.35 l=9.8
xr4 cm65a cm65b vss sky130_fd_pr__res_high_po w=0.35 l=9.8
xr5 cm65b cm65 vss sky130_fd_pr__res_high_po w=0.35 l=9.8
xr6 cm65 a6 vss sky130_fd_pr__res_high_po w=0.35 l=9.8
xr7 a6 a7 vss sky130_fd_pr__res_high_po w=0.35 l=9.8
xr8 a7 a8 vss sky130_fd_pr__res_high_po w=0.35 l=9.8
xr9 a8 a9 vss sky130_fd_pr__res_high_po w=0.35 l=9.8
xr10 a9 b1 vss sky130_fd_pr__res_high_po w=0.35 l=9.8
xr11 b1 b2 vss sky130_fd_pr__res_high_po w=0.35 l=9.8
xr12 b2 b3 vss sky130_fd_pr__res_high_po w=0.35 l=9.8
xr13 b3 b4 vss sky130_fd_pr__res_high_po w=0.35 l=9.8
xr14 b4 b5 vss sky130_fd_pr__res_high_po w=0.35 l=9.8
xr15 b5 b6 vss sky130_fd_pr__res_high_po w=0.35 l=9.8
xr16 b6 b7 vss sky130_fd_pr__res_high_po w=0.35 l=9.8
xr17 b7 b8 vss sky130_fd_pr__res_high_po w=0.35 l=9.8
xr18 b8 vss vss sky130_fd_pr__res_high_po w=0.35 l=9.8

* tap decoupling against cmfb kick
xc65 cm65 vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xc80 cm80 vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
.ends cmref
