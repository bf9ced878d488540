shaping time constant of integ1_core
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

* summing nodes held, so the loop is open and the injected current is not cancelled
vin in0 0 0.45
rsrcp in0 xp 1k
rsrcn in0 xn 1k
xdut xp xn x1p x1n m1 m1b m2 m2b ib cmo vdd vss integ1_core

* integrator 2 input and sum load
vx2 x2s 0 0.65
xr2p x1p x2s vss sky130_fd_pr__res_high_po w=1.41 l=1775
xr2n x1n x2s vss sky130_fd_pr__res_high_po w=1.41 l=1775
csump x1p 0 0.25p
csumn x1n 0 0.25p

* differential current into the fold nodes
iinjp 0 xdut.fp dc 0 ac 1n
iinjn 0 xdut.fn dc 0 ac -1n

.save xdut.rp xdut.rn xdut.sp xdut.sn

.control
set num_threads=1
ac dec 100 10k 10g

* current through Rs, normalised to its low-frequency value
let vrs = (v(xdut.rp) - v(xdut.sp)) - (v(xdut.rn) - v(xdut.sn))
let h = mag(vrs) / mag(vrs[0])
meas ac f3 when h = 0.7071068 fall = 1 > /dev/null
let tau = 1e9 / (2 * pi * f3)
echo "tauc_ns = $&tau"
.endc
.end
