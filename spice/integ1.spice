.subckt integ1 inp inn ladp ladn dacp dacn sm st x1p x1n m1 m1b m2 m2b ib cmo vdd vss
xcore xp xn x1p x1n m1 m1b m2 m2b ib cmo vdd vss integ1_core

* input resistors, 400 kohm
* 90 ohm short of RDAC, because Sm has that much more on-resistance than the dac switches
xr1p inp ap vss sky130_fd_pr__res_high_po w=1.41 l=1732.6
xr1n inn an vss sky130_fd_pr__res_high_po w=1.41 l=1732.6
xsmp ap sm xp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xsmn an sm xn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1

* test-mode input from the ladder
* 2.7 kohm short of R1: the ladder tap, its gate and St make up the rest, so
* the half-scale path has the gain of RDAC with its driver
xr1tp ladp bp vss sky130_fd_pr__res_high_po w=1.41 l=1721.3
xr1tn ladn bn vss sky130_fd_pr__res_high_po w=1.41 l=1721.3
xstp bp st xp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xstn bn st xn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1

* feedback dac: bit high pulls xp toward vss, so dacn feeds xp
xrdp dacn xp vss sky130_fd_pr__res_high_po w=1.41 l=1733
xrdn dacp xn vss sky130_fd_pr__res_high_po w=1.41 l=1733

* integrating capacitors, 9.78 pf, k1 = 0.084
* A single-bit loop ignores the scale of its first integrator, so C1 is 2.5 times
* the 3.91 pF of the centred loop. The virtual-ground error falls with it, and
* so does the charge that the input chopper takes from C1 at each of its edges.
xc1p x1p xp sky130_fd_pr__cap_mim_m3_1 w=69.7 l=69.7
xc1n x1n xn sky130_fd_pr__cap_mim_m3_1 w=69.7 l=69.7

* wire estimate, summing nodes
cwxp xp vss 15f
cwxn xn vss 15f
.ends integ1
