phasedchop dac skew: rising less falling delay of the differential dac output
.param period = {1/3.072e6}
.param t0 = 20n

vsup vdd 0 {vdd}
vvref vref_src 0 {vref}
rvref vref_src vref 10

* clk with real edges, the retimer clock from clockgen
vclk clk_src 0 pulse(0 {vdd} {t0} 0.5n 0.5n {period/2-0.5n} {period})
rclk clk_src clk 50
xclock clk 0 0 clks clkr m1 m1b m2 m2b vdd 0 clockgen
cclks clks 0 20f

* data toggles every clock, away from both clk edges
vdat d_src 0 pulse(0 {vdd} {t0 + period/4} 0.5n 0.5n {period-0.5n} {2*period})
rdat d_src d 1k

xretime d clkr bit bitb vdd 0 retimer
xdac bit bitb vref dacp dacn vdd 0 dac

* dout buffer and pad load, as in the loop
xob1p doutb bit vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xob1n doutb bit 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 nf=1
xob2p dout doutb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xob2n dout doutb 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
cdout dout 0 50f

* rdac of integrator 1 into summing nodes held at 0.45 v
vcm cm 0 0.45
xrdp dacn sp 0 sky130_fd_pr__res_high_po w=1.41 l=1733
xrdn dacp sn 0 sky130_fd_pr__res_high_po w=1.41 l=1733
vsp sp cm 0
vsn sn cm 0

* a few ps out of a 325 ns period need tight tolerances
.options reltol=1e-6 abstol=1e-14

.save v(clk) v(dacp) v(dacn) i(vsp) i(vsn)

.control
set num_threads=1
* the data settle a quarter period before each retimer clock, so no latch
* starts near its balance, and the 1 ns step limit with reltol covers its edges
tran 0.02n 3.93u 0 1n

let vd = v(dacp) - v(dacn)
let id = i(vsn) - i(vsp)

* Clocks 2 to 11, after the retimer has left its power-up state. Each
* delay is taken from the rising clk edge, once where the differential
* voltage crosses zero and once as the charge-equivalent delay of the
* differential current into the summing nodes.
let cross_rise = vector(5)
let cross_fall = vector(5)
let charge_rise = vector(5)
let charge_fall = vector(5)
let up = 0
let down = 0
let k = 2
while k < 12
  let edge = 20n + k*325.5208e-9
  let late = edge + 325.5208e-9 - 2n
  meas tran before find vd at=$&edge > /dev/null
  meas tran after find vd at=$&late > /dev/null
  meas tran zero when vd=0 cross=1 from=$&edge to=$&late > /dev/null
  meas tran first find id at=$&edge > /dev/null
  meas tran last find id at=$&late > /dev/null
  meas tran area integ id from=$&edge to=$&late > /dev/null
  let span = late - edge
  let charge_delay = (last*span - area)/(last - first)
  if after > before
    let cross_rise[up] = zero - edge
    let charge_rise[up] = charge_delay
    let up = up + 1
  else
    let cross_fall[down] = zero - edge
    let charge_fall[down] = charge_delay
    let down = down + 1
  end
  let k = k + 1
end

if up = 5 & down = 5
  let rise_ns = mean(cross_rise)*1e9
  let fall_ns = mean(cross_fall)*1e9
  let crossing_skew_ps = (mean(cross_rise) - mean(cross_fall))*1e12
  let charge_skew_ps = (mean(charge_rise) - mean(charge_fall))*1e12
  let dac_skew_ps = abs(crossing_skew_ps)
  if abs(charge_skew_ps) > dac_skew_ps
    let dac_skew_ps = abs(charge_skew_ps)
  end
  let spread_ps = (vecmax(cross_rise) - vecmin(cross_rise) + vecmax(cross_fall) - vecmin(cross_fall))*1e12
  echo "dac_rise_ns = $&rise_ns"
  echo "dac_fall_ns = $&fall_ns"
  echo "crossing_skew_ps = $&crossing_skew_ps"
  echo "charge_skew_ps = $&charge_skew_ps"
  echo "edge_jitter_ps = $&spread_ps"
  echo "dac_skew_ps = $&dac_skew_ps"
else
  echo "dac edges: $&up rising and $&down falling, 5 of each needed"
end
.endc
.end
