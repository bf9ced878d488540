.subckt delay_cell a y vdd vss

* res_length matches rs, so the head resistance scales alike, and the load sets the ratio to tau_c
.param res_length = 20
.param cap_side = 5.95
.param driver_width = 2
.param driver_length = 0.15

* input buffer
xmbn ab a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
xmbp ab a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 nf=1

* resistor-starved driver, pfet three times wider for equal edges
xmdn d ab vss vss sky130_fd_pr__nfet_01v8 w={driver_width} l={driver_length} ad={driver_width*0.29} as={driver_width*0.29} pd={2*driver_width+0.58} ps={2*driver_width+0.58} nf=1
xmdp d ab vdd vdd sky130_fd_pr__pfet_01v8 w={3*driver_width} l={driver_length} ad={3*driver_width*0.29} as={3*driver_width*0.29} pd={6*driver_width+0.58} ps={6*driver_width+0.58} nf=1
xrd d r vss sky130_fd_pr__res_high_po w=0.35 l={res_length}
xcd r vss sky130_fd_pr__cap_mim_m3_1 w={cap_side} l={cap_side}
xcgn vss r vss vss sky130_fd_pr__nfet_01v8 w=2.85 l=4 nf=1 ad=0.83 as=0.83 pd=6.28 ps=6.28
xcgp vdd r vdd vdd sky130_fd_pr__pfet_01v8 w=2.85 l=4 nf=1 ad=0.83 as=0.83 pd=6.28 ps=6.28
* The fold node's capacitance is mostly junction, gate and wiring, with the MIM
* Cs about a quarter of it. An all-MIM load followed the cap corner and spread
* 1.53 from ss_cold to ff_hot against 1.23 for tau_c, so about a third of this load
* is MIM and the rest a pair of gate capacitors, one to each rail for equal edges.

* trip stage and output
* the trip stage is lvt because a regular-vt pair is barely on at mid supply at ss_cold and
* drags the slow ramp out by over a nanosecond
xmtn rb r vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xmtp rb r vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.8 l=0.35 ad=0.81 as=0.81 pd=6.18 ps=6.18 nf=1 $ trip point near mid supply
xmon y rb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 nf=1
xmop y rb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 nf=1 $ drives the m2 buffer

* wire estimate
cw1 r vss 2f
cw2 y vss 3f
.ends
