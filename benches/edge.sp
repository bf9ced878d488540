phasedchop edge: dac edge time against comparator input, 10 uV to 100 mV
.param period = {1/3.072e6}
.param t0 = 20n

vsup vdd 0 {vdd}
vvref vref_src 0 {vref}
rvref vref_src vref 10

vclk clk_src 0 pulse(0 {vdd} {t0} 0.5n 0.5n {period/2-0.5n} {period})
rclk clk_src clk 50
xclock clk 0 0 clks clkr m1 m1b m2 m2b vdd 0 clockgen

* differential input steps at clk falling edges, 10 kohm and 0.5 pF per side
* Each small input lies between 100 mV (50 mV) inputs of the other sign, so
* every cycle moves the dac when the decisions are right.
.param cm = 0.8
.param tf = {t0 + period/2}
vdiff d_src 0 pwl(0 -0.1
+ {tf+0*period} -0.1 {tf+0*period+1n} -0.1
+ {tf+1*period} -0.1 {tf+1*period+1n} 1e-05
+ {tf+2*period} 1e-05 {tf+2*period+1n} -0.1
+ {tf+3*period} -0.1 {tf+3*period+1n} 0.1
+ {tf+4*period} 0.1 {tf+4*period+1n} -1e-05
+ {tf+5*period} -1e-05 {tf+5*period+1n} 0.1
+ {tf+6*period} 0.1 {tf+6*period+1n} -0.1
+ {tf+7*period} -0.1 {tf+7*period+1n} 0.0001
+ {tf+8*period} 0.0001 {tf+8*period+1n} -0.1
+ {tf+9*period} -0.1 {tf+9*period+1n} 0.1
+ {tf+10*period} 0.1 {tf+10*period+1n} -0.0001
+ {tf+11*period} -0.0001 {tf+11*period+1n} 0.1
+ {tf+12*period} 0.1 {tf+12*period+1n} -0.1
+ {tf+13*period} -0.1 {tf+13*period+1n} 0.001
+ {tf+14*period} 0.001 {tf+14*period+1n} -0.1
+ {tf+15*period} -0.1 {tf+15*period+1n} 0.1
+ {tf+16*period} 0.1 {tf+16*period+1n} -0.001
+ {tf+17*period} -0.001 {tf+17*period+1n} 0.1
+ {tf+18*period} 0.1 {tf+18*period+1n} -0.1
+ {tf+19*period} -0.1 {tf+19*period+1n} 0.01
+ {tf+20*period} 0.01 {tf+20*period+1n} -0.1
+ {tf+21*period} -0.1 {tf+21*period+1n} 0.1
+ {tf+22*period} 0.1 {tf+22*period+1n} -0.01
+ {tf+23*period} -0.01 {tf+23*period+1n} 0.1
+ {tf+24*period} 0.1 {tf+24*period+1n} -0.05
+ {tf+25*period} -0.05 {tf+25*period+1n} 0.1
+ {tf+26*period} 0.1 {tf+26*period+1n} -0.05
+ {tf+27*period} -0.05 {tf+27*period+1n} 0.05
+ {tf+28*period} 0.05 {tf+28*period+1n} -0.1
+ {tf+29*period} -0.1 {tf+29*period+1n} 0.05)
bp p_src 0 v = {cm} + v(d_src)/2
bn n_src 0 v = {cm} - v(d_src)/2
rp p_src inp 10k
rn n_src inn 10k
cp inp 0 0.5p
cn inn 0 0.5p

xcmp inp inn clks sb rb vdd 0 strongarm
xlatch sb rb q qb vdd 0 srlatch
xretime q clkr bit bitb vdd 0 retimer
xdac bit bitb vref dacp dacn vdd 0 dac
* rdac load into summing nodes at vref/2
vx x 0 {vref/2}
rdp dacp x 400k
rdn dacn x 400k
cbit bit 0 20f

.save v(clk) v(dacp) v(vref_src)
* The print step is also the step limit, 0.2 ns over every latch. At ss_cold a
* 10 ps limit read the spread 15 ps against 69 ps here, with the same still cycles.
.tran 0.2n {t0 + 32*period}
.control
set num_threads=1
run
* each decision is taken at the clk rise one period after its input step
* A small decision that has not resolved when the retimer clocks, or that
* went the wrong way, leaves the dac still for that cycle and the next, so
* such cycles give no edge and are counted instead.
let half = v(vref_src)[0]/2
let edges = vector(30)
let found = 0
let k = 0
while k < 30
  let rise = 20n + (k+1)*325.5208e-9
  let stop = rise + 325.5208e-9
  let crossing = -1
  meas tran crossing when v(dacp)=$&half cross=1 from=$&rise to=$&stop > /dev/null
  if crossing > 0
    let edges[found] = crossing - rise
    let found = found + 1
  end
  let k = k + 1
end
let still = 30 - found
echo "still_cycles = $&still"
if found < 20
  echo "dac_edge_spread_ns = 1000"
else
  let used = edges[0,found-1]
  let spread = (vecmax(used) - vecmin(used))*1e9
  let mean_edge = mean(used)*1e9
  echo "dac_edge_ns = $&mean_edge"
  echo "dac_edge_spread_ns = $&spread"
end
.endc
.end
