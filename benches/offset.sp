integ1_core offset in resistive feedback, bypassed and chopped
.include $ROOT/spice/integ1_core.spice
.param tch = {1 / 192e3}

* supplies and bias
vdd vdd 0 {vdd}
vss vss 0 0
iib ib vss 5u
vcmo cmo0 0 0.65
rcmo cmo0 cmo 10k

* chopper phases from clockgen, which delays m2 by its own delay cell
* The sampling clock is held low. No chopper phase comes from it, and its
* edges took three quarters of the run time.
.param tclk = {1 / 3.072e6}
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

* input legs
vin in0 0 0.45
rsrcp in0 inp 1k
rsrcn in0 inn 1k
xr1p inp xp vss sky130_fd_pr__res_high_po w=5.73 l=7230
xr1n inn xn vss sky130_fd_pr__res_high_po w=5.73 l=7230

* feedback through 0.2 V level shifts
* The summing nodes then sit at 0.45 V as in the modulator, and no input or
* feedback resistor carries common-mode current. Without the shifts they sat
* at 0.55 V, and the resistors' own mismatch read as up to 30 uV of offset.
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

.save x1p x1n m2 m2b vdd

* KLU solves the same equations in less time (same offsets to the last digit
* printed, design notes)
.options klu

.control
set num_threads=1

* bypassed
op
let vbyp = (v(x1p) - v(x1n)) * 401 / 400 * 1e6
let bypsq = vbyp * vbyp
set bypassed = "$&bypsq"

* chopped, two periods to settle, then exactly 16 periods
tran 2n 93.76u 0 20n
let vdiff = v(x1p) - v(x1n)
meas tran vmean avg vdiff from = 10.4166667u to = 93.75u > /dev/null
let vchop = vmean * 401 / 400 * 1e6
let vabs = abs(vchop)
let chopsq = vchop * vchop
* skew of the two demodulator phases, m2 against m2b at mid supply
let half = 0.5 * v(vdd)[0]
meas tran m2up when v(m2) = $&half rise = 2 > /dev/null
meas tran m2bdown when v(m2b) = $&half fall = 2 > /dev/null
meas tran m2down when v(m2) = $&half fall = 2 > /dev/null
meas tran m2bup when v(m2b) = $&half rise = 2 > /dev/null
let skew_rise_ns = (m2up - m2bdown) * 1e9
let skew_fall_ns = (m2down - m2bup) * 1e9
echo "offset_uv = $&vabs"
echo "chopped_sq_uv2 = $&chopsq"
echo "bypassed_sq_uv2 = $bypassed"
echo "m2_skew_rise_ns = $&skew_rise_ns"
echo "m2_skew_fall_ns = $&skew_fall_ns"
.endc
.end
