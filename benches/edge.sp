phasedchop edge: dac edge time against comparator input, 10 uV to 100 mV
* the input alternates sign every cycle so that the dac toggles on every decision
.param period = {1/3.072e6}
.param t0 = 20n

vsup vdd 0 {vdd}
vvref vref_src 0 {vref}
rvref vref_src vref 10

vclk clk_src 0 pulse(0 {vdd} {t0} 0.5n 0.5n {period/2-0.5n} {period})
rclk clk_src clk 50
xclock clk 0 0 clks clkr m1 m1b m2 m2b vdd 0 clockgen

* differential input steps at clk falling edges, 10 kohm and 0.5 pF per side
.param cm = 0.8
.param tf = {t0 + period/2}
vdiff d_src 0 pwl(0 -0.1
+ {tf+0*period} -0.1 {tf+0*period+1n} 10u
+ {tf+1*period} 10u {tf+1*period+1n} -10u
+ {tf+2*period} -10u {tf+2*period+1n} 100u
+ {tf+3*period} 100u {tf+3*period+1n} -100u
+ {tf+4*period} -100u {tf+4*period+1n} 1m
+ {tf+5*period} 1m {tf+5*period+1n} -1m
+ {tf+6*period} -1m {tf+6*period+1n} 10m
+ {tf+7*period} 10m {tf+7*period+1n} -10m
+ {tf+8*period} -10m {tf+8*period+1n} 100m
+ {tf+9*period} 100m {tf+9*period+1n} -100m
+ {tf+10*period} -100m {tf+10*period+1n} 10u)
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
.tran 0.2n {t0 + 12*period}
.control
set num_threads=1
run
* decision k is taken at the clk rise one period after its input step
let half = v(vref_src)[0]/2
let edges = vector(10)
let k = 0
while k < 10
  let rise = 20n + (k+1)*325.5208e-9
  let stop = rise + 325.5208e-9
  let crossing = -1
  meas tran crossing when v(dacp)=$&half cross=1 from=$&rise to=$&stop > /dev/null
  let edges[k] = crossing - rise
  let k = k + 1
end
let earliest = vecmin(edges)
let latest = vecmax(edges)
let spread = (latest - earliest)*1e9
let mean_edge = mean(edges)*1e9
echo "dac_edge_ns = $&mean_edge"
echo "dac_edge_spread_ns = $&spread"
.endc
.end
