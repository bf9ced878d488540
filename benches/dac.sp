dac on-resistance and its offset

.param tclk = 325.52n

vd vdd 0 {vdd}
vr vref 0 {vref}
vc cm 0 0.45

* retimer drives the dac, one high and one low decision
vclk clksrc 0 pulse(0 {vdd} 50n 0.5n 0.5n {tclk/2-0.5n} {tclk})
rclk clksrc clk 200
vdat dsrc 0 pwl(0 {vdd} 200n {vdd} 201n 0)
rdat dsrc d 1k
xret d clk bit bitb vdd 0 retimer
cbit bit 0 150f
cbitb bitb 0 100f

xdut bit bitb vref dacp dacn vdd 0 dac

* rdac into the summing nodes, with current sense
xrp dacp sp 0 sky130_fd_pr__res_high_po w=0.35 l=430
xrn dacn sn 0 sky130_fd_pr__res_high_po w=0.35 l=430
vsp sp cm 0
vsn sn cm 0

* the last few microvolts of each on-resistance need tight tolerances
.options reltol=1e-7 vntol=1e-12 abstol=1e-16

.save v(vref) v(dacp) v(dacn) i(vsp) i(vsn) i(vr)

.control
set num_threads=1
tran 0.1n 700n 0 1n

* bit high at 340 ns, bit low at 665 ns
meas tran vph find v(dacp) at=340n > /dev/null
meas tran vnh find v(dacn) at=340n > /dev/null
meas tran iph find i(vsp) at=340n > /dev/null
meas tran inh find i(vsn) at=340n > /dev/null
meas tran vpl find v(dacp) at=665n > /dev/null
meas tran vnl find v(dacn) at=665n > /dev/null
meas tran ipl find i(vsp) at=665n > /dev/null
meas tran inl find i(vsn) at=665n > /dev/null
meas tran iref avg i(vr) from=40n to=691.04n > /dev/null

let vr = v(vref)[0]
let ron_pu_p = (vr - vph)/iph
let ron_pd_n = vnh/(-inh)
let ron_pd_p = vpl/(-ipl)
let ron_pu_n = (vr - vnl)/inl
let ron_max_ohm = ron_pu_p
if ron_pd_n gt ron_max_ohm
  let ron_max_ohm = ron_pd_n
end
if ron_pd_p gt ron_max_ohm
  let ron_max_ohm = ron_pd_p
end
if ron_pu_n gt ron_max_ohm
  let ron_max_ohm = ron_pu_n
end

* input-referred offset at half density, read through r1 = rdac = 400k
* dac_offset_uv = |0.45 V * ((ron_pd_p - ron_pd_n) + (ron_pu_n - ron_pu_p)) / (2 * 400k)|
* because the two states' differential currents cancel except for these terms
let dac_offset_uv = 1e6*abs(0.45*((ron_pd_p - ron_pd_n) + (ron_pu_n - ron_pu_p))/(2*400e3))
let iref_ua = -iref*1e6

echo "ron_max_ohm = $&ron_max_ohm"
echo "dac_offset_uv = $&dac_offset_uv"
echo "iref_ua = $&iref_ua"
.endc
.end
