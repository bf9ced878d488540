.subckt bias ibias ib1 ib2 vdd vss
* reference diode, long for matching and output resistance
xmref ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1

* mirror outputs, 5 uA each to ota1 and ota2
xm1 ib1 ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xm2 ib2 ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1

* gate line decoupling, also filters bench noise on ibias
xcg ibias vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* wire estimate
cw1 ib1 vss 20f
cw2 ib2 vss 20f
.ends bias
