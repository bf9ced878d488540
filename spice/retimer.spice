.subckt retimer d clk q qb vdd vss

* local clock phases
xm_k1n ckb clk vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 nf=1
xm_k1p ckb clk vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62 nf=1
xm_k2n ck ckb vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62 nf=1
xm_k2p ck ckb vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.462 as=1.462 pd=10.66 ps=10.66 nf=1

* master, open while clk is low
xm_t1n ma ckb d vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
xm_t1p ma ck d vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 nf=1
xm_m1n mb ma vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
xm_m1p mb ma vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 nf=1
* master keeper, clocked inverter closed while clk is high
xm_f1n mfn mb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
xm_f2n ma ck mfn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
xm_f1p mfp mb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 nf=1
xm_f2p ma ckb mfp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 nf=1

* slave drivers, one chain for each slave node, so that neither node's charge
* reaches the other's source and ma stays lightly loaded
xm_a1n mba mb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 nf=1
xm_a1p mba mb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 nf=1
xm_a2n md mba vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3 nf=1
xm_a2p md mba vdd vdd sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 ad=1.949 as=1.949 pd=14.02 ps=14.02 nf=1
xm_x1n mbx ma vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 nf=1
xm_x1p mbx ma vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 nf=1
xm_c1n mc mbx vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3 nf=1
xm_c1p mc mbx vdd vdd sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 ad=1.949 as=1.949 pd=14.02 ps=14.02 nf=1

* slave, open while clk is high
* Each slave node is written through its own gate, and both keepers are
* clocked, so sa and sb switch together and q and qb leave through equal paths.
* The wide gates and drivers hold the mismatch part of the dac skew near 1 ps.
xm_t2n sa ck md vss sky130_fd_pr__nfet_01v8 w=5.04 l=0.15 ad=1.462 as=1.462 pd=10.66 ps=10.66 nf=1
xm_t2p sa ckb md vdd sky130_fd_pr__pfet_01v8 w=10.08 l=0.15 ad=2.923 as=2.923 pd=20.74 ps=20.74 nf=1
xm_t3n sb ck mc vss sky130_fd_pr__nfet_01v8 w=5.04 l=0.15 ad=1.462 as=1.462 pd=10.66 ps=10.66 nf=1
xm_t3p sb ckb mc vdd sky130_fd_pr__pfet_01v8 w=10.08 l=0.15 ad=2.923 as=2.923 pd=20.74 ps=20.74 nf=1

* slave keepers, closed while clk is low
xm_s1n ssn sa vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
xm_s2n sb ckb ssn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
xm_s1p ssp sa vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 nf=1
xm_s2p sb ck ssp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 nf=1
xm_g1n sgn sb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
xm_g2n sa ckb sgn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
xm_g1p sgp sb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 nf=1
xm_g2p sa ck sgp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 nf=1
* a supply ramp leaves sa high and q low
xcpu1 vdd sa sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xcpu2 sb vss sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5

* output drivers, equal depth for q and qb
xm_q1n qx sb vss vss sky130_fd_pr__nfet_01v8 w=5.04 l=0.15 ad=1.462 as=1.462 pd=10.66 ps=10.66 nf=1
xm_q1p qx sb vdd vdd sky130_fd_pr__pfet_01v8 w=10.08 l=0.15 ad=2.923 as=2.923 pd=20.74 ps=20.74 nf=1
xm_q2n q qx vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1 $ dac gates and dout
xm_q2p q qx vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 nf=1
xm_b1n bx sa vss vss sky130_fd_pr__nfet_01v8 w=5.04 l=0.15 ad=1.462 as=1.462 pd=10.66 ps=10.66 nf=1
xm_b1p bx sa vdd vdd sky130_fd_pr__pfet_01v8 w=10.08 l=0.15 ad=2.923 as=2.923 pd=20.74 ps=20.74 nf=1
xm_b2n qb bx vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1 $ dac gates
xm_b2p qb bx vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 nf=1
* dummy of the dout buffer's input, so qb carries the load of q
xm_dbn qbd qb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 nf=1
xm_dbp qbd qb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1

* wire estimate
cw1 q vss 10f
cw2 qb vss 10f
cw3 ma vss 1f
cw4 sa vss 1f
cw5 sb vss 1f
cw6 mc vss 1f
cw7 md vss 1f
.ends
