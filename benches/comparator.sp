comparator resolution time and kickback

vdd vdd 0 {vdd}
vss vss 0 0
.param tclk = 325.52n
.csparam vsup = {vdd}

* sampling clock from a buffer of about 200 ohm
vck ck 0 pulse(0 {vdd} 20n 0.3n 0.3n {tclk/2-0.3n} {tclk})
rck ck clk 200

* +1 mV and -1 mV on alternate cycles around 0.8 V, switched 40 ns after each clock rise
vd d 0 pwl(0 1m 60.00n 1m 61.00n -1m 385.52n -1m 386.52n 1m 711.04n 1m 712.04n -1m 1036.56n -1m 1037.56n 1m 1362.08n 1m 1363.08n -1m 1687.60n -1m 1688.60n 1m 2013.12n 1m 2014.12n -1m 2338.64n -1m 2339.64n 1m 2664.16n 1m 2665.16n -1m 2989.68n -1m 2990.68n 1m)
vcm cm 0 0.8
ep sp cm d 0 0.5
en sn cm d 0 -0.5

* 100 kohm and 0.5 pF standing for the sum
rsp sp inp 100k
rsn sn inn 100k
cip inp 0 0.5p
cin inn 0 0.5p
xsa inp inn clk sb rb vdd vss strongarm
xsr sb rb q qb vdd vss srlatch
cq q 0 5f
cqb qb 0 5f

* second copy at a constant +1 mV, for kickback
vd2 d2 0 1m
ep2 sp2 cm d2 0 0.5
en2 sn2 cm d2 0 -0.5
rsp2 sp2 inp2 100k
rsn2 sn2 inn2 100k
cip2 inp2 0 0.5p
cin2 inn2 0 0.5p
xsa2 inp2 inn2 clk sb2 rb2 vdd vss strongarm
xsr2 sb2 rb2 q2 qb2 vdd vss srlatch
cq2 q2 0 5f
cqb2 qb2 0 5f

.ic v(q)=0 v(qb)=1.5 v(q2)=0 v(qb2)=1.5

.control
set num_threads=1
save clk q inp inn inp2 inn2
* a 20 ps step limit over every decision, within 1 ps of a 10 ps limit at ss_cold
tran 20p 3275n
let hv = vsup/2

* clock rise to latch output, cycles 2 to 9
meas tran d2 trig v(clk) val=$&hv rise=3 targ v(q) val=$&hv cross=3 > /dev/null
meas tran d3 trig v(clk) val=$&hv rise=4 targ v(q) val=$&hv cross=4 > /dev/null
meas tran d4 trig v(clk) val=$&hv rise=5 targ v(q) val=$&hv cross=5 > /dev/null
meas tran d5 trig v(clk) val=$&hv rise=6 targ v(q) val=$&hv cross=6 > /dev/null
meas tran d6 trig v(clk) val=$&hv rise=7 targ v(q) val=$&hv cross=7 > /dev/null
meas tran d7 trig v(clk) val=$&hv rise=8 targ v(q) val=$&hv cross=8 > /dev/null
meas tran d8 trig v(clk) val=$&hv rise=9 targ v(q) val=$&hv cross=9 > /dev/null
meas tran d9 trig v(clk) val=$&hv rise=10 targ v(q) val=$&hv cross=10 > /dev/null
compose dl values $&d2 $&d3 $&d4 $&d5 $&d6 $&d7 $&d8 $&d9
let resolve_ns = 1e9*vecmax(dl)
echo "resolve_ns = $&resolve_ns"

* differential disturbance after the first cycle
let kick = (v(inp2)-v(inn2)-1m)*1000
meas tran kmax max kick from=100n > /dev/null
meas tran kmin min kick from=100n > /dev/null
let nkmin = -kmin
compose kl values $&kmax $&nkmin
let kickback_mv = vecmax(kl)
echo "kickback_mv = $&kickback_mv"
.endc
.end
