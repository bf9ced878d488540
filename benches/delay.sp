clockgen delay against the core's tau_c
.include $ROOT/spice/integ1_core.spice

.param tclk = 325.52n
.param tch = {16*tclk}

vd vdd 0 {vdd}

* clocks and bypass through their source impedance
vclk clksrc 0 pulse(0 {vdd} 20n 0.5n 0.5n {tclk/2-0.5n} {tclk})
rclk clksrc clk 200
vch chsrc 0 pulse(0 {vdd} 100n 0.5n 0.5n {tch/2-0.5n} {tch})
rch chsrc clkch 200
vbyp bypsrc 0 pwl(0 0 5.5u 0 5.501u {vdd})
rbyp bypsrc chopbyp 1k

xdut clk clkch chopbyp clks clkr m1 m1b m2 m2b vdd 0 clockgen

* comparator clock and flop clock loads
cclks clks 0 20f
cclkr clkr 0 10f

* first-integrator core, the chopper load, static in .ac for its shaping time constant
iib ib 0 5u
vcmo cmo0 0 0.65
rcmo cmo0 cmo 10k
vin in0 0 0.45
rsrcp in0 xp 1k
rsrcn in0 xn 1k
xcore xp xn x1p x1n m1 m1b m2 m2b ib cmo vdd 0 integ1_core
vx2 x2s 0 0.65
xr2p x1p x2s 0 sky130_fd_pr__res_high_po w=1.41 l=1775
xr2n x1n x2s 0 sky130_fd_pr__res_high_po w=1.41 l=1775
csump x1p 0 0.25p
csumn x1n 0 0.25p
iinjp 0 xcore.fp dc 0 ac 1n
iinjn 0 xcore.fn dc 0 ac -1n

.save v(vdd) v(clk) v(clkr) v(m1) v(m1b) v(m2) v(m2b) i(vd) xcore.rp xcore.rn xcore.sp xcore.sn

.control
set num_threads=1

* tau_c as the pole of the current through Rs, against its level at 1 MHz
* The response still climbs below about 100 kHz at some crossings, so a
* level taken at the lowest frequency would put the pole too high.
ac dec 100 10k 10g
let vrs = (v(xcore.rp) - v(xcore.sp)) - (v(xcore.rn) - v(xcore.sn))
let vrsm = mag(vrs)
meas ac plateau find vrsm at = 1e6 > /dev/null
let h = vrsm / plateau
meas ac f3 when h = 0.7071068 fall = 1 from = 1e6 > /dev/null
let tauc = 1e9/(2*pi*f3)
set tauc_keep = "$&tauc"

tran 10p 2.8u 0 50p
let half = 0.5*v(vdd)[0]
meas tran trise trig v(m1) val=$&half rise=1 targ v(m2) val=$&half rise=1 > /dev/null
meas tran tfall trig v(m1) val=$&half fall=1 targ v(m2) val=$&half fall=1 > /dev/null
meas tran tclkr trig v(clk) val=$&half rise=2 targ v(clkr) val=$&half rise=2 > /dev/null

let dt_rise_ns = trise*1e9
set keep_rise = "$&dt_rise_ns"
let dt_fall_ns = tfall*1e9
set keep_fall = "$&dt_fall_ns"
let clkr_delay_ns = tclkr*1e9
set keep_clkr = "$&clkr_delay_ns"

* bypass held through two chopper periods, chopper current before it
tran 1n 16.3u
let hi = 0.9*v(vdd)[0]
let lo = 0.1*v(vdd)[0]
meas tran m1min min v(m1) from=5.7u to=16.2u > /dev/null
meas tran m2min min v(m2) from=5.7u to=16.2u > /dev/null
meas tran m1bmax max v(m1b) from=5.7u to=16.2u > /dev/null
meas tran m2bmax max v(m2b) from=5.7u to=16.2u > /dev/null
let dt_rise_ns = $keep_rise
let dt_fall_ns = $keep_fall
let clkr_delay_ns = $keep_clkr

let tauc = $tauc_keep
let delay_ratio = (dt_rise_ns + dt_fall_ns)/(2*tauc)
let bypass_ok = (m1min gt hi)*(m2min gt hi)*(m1bmax lt lo)*(m2bmax lt lo)
echo "dt_rise_ns = $&dt_rise_ns"
echo "dt_fall_ns = $&dt_fall_ns"
echo "tauc_ns = $&tauc"
echo "delay_ratio = $&delay_ratio"
echo "clkr_delay_ns = $&clkr_delay_ns"
echo "bypass_ok = $&bypass_ok"
.endc
.end
