.subckt dac bit bitb vref dacp dacn vdd vss

* the pfets are lvt because their gate drive is only vref, and their wells sit at vref
* positive side, high when bit is high
xm_pu_p dacp bitb vref vref sky130_fd_pr__pfet_01v8_lvt w=56 l=0.35 ad=16.24 as=16.24 pd=112.58 ps=112.58 nf=1 $ under 300 ohm at ss_cold
xm_pd_p dacp bitb vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1 $ under 300 ohm at ss_cold

* negative side
xm_pu_n dacn bit vref vref sky130_fd_pr__pfet_01v8_lvt w=56 l=0.35 ad=16.24 as=16.24 pd=112.58 ps=112.58 nf=1
xm_pd_n dacn bit vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1

* wire estimate
cw1 dacp vss 5f
cw2 dacn vss 5f
.ends
