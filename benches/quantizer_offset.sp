quantizer offset, comparator by binary search and ota2 by dc servo

vdd vdd 0 {vdd}
vss vss 0 0
.param vos = 0
.csparam vsup = {vdd}

* comparator with its source network, decision read from the first clock only
vck ck 0 pulse(0 {vdd} 20n 0.3n 0.3n 162n 325.52n)
rck ck clk 200
vd d 0 {vos}
vcm cm 0 0.8
ep sp cm d 0 0.5
en sn cm d 0 -0.5
rsp sp inp 100k
rsn sn inn 100k
cip inp 0 0.5p
cin inn 0 0.5p
xsa inp inn clk sb rb vdd vss strongarm
xsr sb rb q qb vdd vss srlatch
cq q 0 5f
cqb qb 0 5f
.ic v(q)=0 v(qb)=1.5

* integrator 2 with a unity servo from x2 back to x1, so x1 settles at minus the ota2 offset
* the inductor shorts at the operating point and freezes the servo during the transients
ib ib vss 5u
vcmo cmo 0 0.8
vcmi cmi 0 0.65
esrv sd 0 x2p x2n 1
lsrv sd sf 1e9
rsrv sf 0 1
ex1p x1p cmi sf 0 0.5
ex1n x1n cmi sf 0 -0.5
.include $ROOT/spice/integ2.spice
xint x1p x1n x2p x2n ib cmo vdd vss integ2
csp x2p qp 0.45p
csn x2n qn 0.45p
cqp qp 0 0.35p
cqn qn 0 0.35p
xrp x2p qp vss sky130_fd_pr__res_high_po w=0.35 l=5140
xrn x2n qn vss sky130_fd_pr__res_high_po w=0.35 l=5140

.control
set num_threads=1
save q x1p x1n
op
let ota2_offset_mv = 1000*abs(v(x1p)-v(x1n))
echo "ota2_offset_mv = $&ota2_offset_mv"

* 13 halvings of +-10 mV, 2.4 uV resolution
* the search state is kept in shell variables, because each transient opens a new plot
let half = vsup/2
set hv = "$&half"
set lo = "-0.01"
set hi = 0.01
set step = 0
while $step < 13
  let mid = ($lo + $hi)/2
  set midv = "$&mid"
  alterparam vos = $midv
  reset
  tran 0.5n 130n
  meas tran qend find v(q) at=120n > /dev/null
  if qend > $hv
    set hi = $midv
  else
    set lo = $midv
  end
  let next = $step + 1
  set step = "$&next"
end
let comparator_offset_mv = 1000*abs(($lo + $hi)/2)
echo "comparator_offset_mv = $&comparator_offset_mv"
.endc
.end
