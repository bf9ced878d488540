integ1_core loop in integrator 1, broken outside the core at its summing-node pins
.include $ROOT/spice/integ1_core.spice

* supplies and bias
vdd vdd 0 {vdd}
vss vss 0 0
iib ib vss 5u
vcmo cmo0 0 0.65
rcmo cmo0 cmo 10k

* chopper held straight
vm1 m1 0 {vdd}
vm1b m1b 0 0
vm2 m2 0 {vdd}
vm2b m2b 0 0

* core, its summing-node pins on the injection side
xcore sxp sxn x1p x1n m1 m1b m2 m2b ib cmo vdd vss integ1_core

* injection
vinjp sxp syp dc 0 ac 0
vinjn sxn syn dc 0 ac 0
iinjp 0 sxp dc 0 ac 0
iinjn 0 sxn dc 0 ac 0

* input and dac resistors
vin in0 0 0.45
rsrcp in0 inp 1k
rsrcn in0 inn 1k
xr1p inp syp vss sky130_fd_pr__res_high_po w=1.41 l=1775
xr1n inn syn vss sky130_fd_pr__res_high_po w=1.41 l=1775
vdac dac 0 0.45
xrdp dac syp vss sky130_fd_pr__res_high_po w=1.41 l=1775
xrdn dac syn vss sky130_fd_pr__res_high_po w=1.41 l=1775

* integrating capacitors
xc1p x1p syp sky130_fd_pr__cap_mim_m3_1 w=69.7 l=69.7
xc1n x1n syn sky130_fd_pr__cap_mim_m3_1 w=69.7 l=69.7

* integrator 2 input and sum load
vx2 x2s 0 0.65
xr2p x1p x2s vss sky130_fd_pr__res_high_po w=1.41 l=1775
xr2n x1n x2s vss sky130_fd_pr__res_high_po w=1.41 l=1775
csump x1p 0 0.25p
csumn x1n 0 0.25p

.save sxp sxn syp syn x1p x1n vinjp#branch vinjn#branch

.control
set num_threads=1

* voltage then current
alter vinjp acmag = 1
alter vinjn acmag = -1
ac dec 40 1k 1g
alter vinjp acmag = 0
alter vinjn acmag = 0
alter iinjp acmag = 1
alter iinjn acmag = -1
ac dec 40 1k 1g

* differential loop gain, T = (Tv Ti - 1) / (Tv + Ti + 2)
let tvd = -(ac1.syp - ac1.syn) / (ac1.sxp - ac1.sxn)
let iyd = ac2.vinjp#branch - ac2.vinjn#branch
let tid = iyd / (2 - iyd)
let td = (tvd * tid - 1) / (tvd + tid + 2)

setplot ac2
let tdm = mag(td)
let tdp = 180 / pi * cph(td)
meas ac fdm when tdm = 1 fall = last > /dev/null
meas ac pdm find tdp at = fdm > /dev/null
let dmpm = 180 + pdm
let fdm_mhz = fdm / 1e6
echo "dm_phase_margin_deg = $&dmpm"
echo "dm_crossover_mhz = $&fdm_mhz"
.endc
.end
