model bench: integ1_core chopped offset in resistive feedback, no mismatch draw
.param tch = {1 / 192e3}
.param tclk = 3.255208e-07

vdd vdd 0 {vdd}
vss vss 0 0
iib ib vss 5u
vcmo cmo0 0 0.65
rcmo cmo0 cmo 10k

* chopper phases from clockgen, sampling clock held low
vclk clk_src 0 0
rclk clk_src clk 50
vch ch_src 0 pulse({vdd} 0 {tch/2 + 20n + tclk/2} 0.5n 0.5n {tch/2 - 0.5n} {tch})
rch ch_src clkch 50
* bypass held for the operating point, released at the start of the transient
vbyp byp_src 0 pwl(0 {vdd} 1n 0)
rbyp byp_src byp 1k
xclock clk clkch byp clks clkr m1 m1b m2 m2b vdd vss clockgen
cclks clks 0 20f
cclkr clkr 0 10f

* input legs and feedback through 0.2 V level shifts, as on the offset bench
vin in0 0 0.45
rsrcp in0 inp 1k
rsrcn in0 inn 1k
xr1p inp xp vss sky130_fd_pr__res_high_po w=5.73 l=7230
xr1n inn xn vss sky130_fd_pr__res_high_po w=5.73 l=7230
vshp x1p fbp 0.2
vshn x1n fbn 0.2
xrfp fbp xp vss sky130_fd_pr__res_high_po w=5.73 l=7230
xrfn fbn xn vss sky130_fd_pr__res_high_po w=5.73 l=7230
xc1p x1p xp sky130_fd_pr__cap_mim_m3_1 w=69.7 l=69.7
xc1n x1n xn sky130_fd_pr__cap_mim_m3_1 w=69.7 l=69.7

xdut xp xn x1p x1n m1 m1b m2 m2b ib cmo vdd vss integ1_core

* integrator 2 input and sum load
vx2 x2s 0 0.65
xr2p x1p x2s vss sky130_fd_pr__res_high_po w=1.41 l=1775
xr2n x1n x2s vss sky130_fd_pr__res_high_po w=1.41 l=1775
csump x1p 0 0.25p
csumn x1n 0 0.25p

.save x1p x1n
.options klu

.control
set num_threads=1
* two chopper periods to settle, then the mean over four
tran 2n 3.1250000e-05 0 20n
let vdiff = v(x1p) - v(x1n)
meas tran vmean avg vdiff from = 1.0416667e-05 to = 3.1250000e-05 > /dev/null
let offset = vmean * 401 / 400
echo "core_offset_v = $&offset"
.endc
.end
