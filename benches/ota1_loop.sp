ota1 loops in integrator 1, broken at the cascode sources by double injection
.include $ROOT/spice/ota1.spice
.include $ROOT/spice/chopper.spice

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

* integ1_core, broken between Rs and the cascode sources, where both the differential and the cmfb loop pass
xrip xp xpr vss sky130_fd_pr__res_high_po w=1.41 l=22
xrin xn xnr vss sky130_fd_pr__res_high_po w=1.41 l=22
xch1 xpr xnr ginn ginp m1 m1b vdd vss chopper wnmos=1 lnmos=0.15 wpmos=0.42 lpmos=0.15
xota ginp ginn fp fn sxp sxn lp ln hp hn x1p x1n ib cmo vdd vss ota1
* 6.8 um stands in for the drawn core's 5 um Cs plus its fold-node wiring, near 4 ns of tau_c
xcsp fp vss sky130_fd_pr__cap_mim_m3_1 w=6.8 l=6.8
xcsn fn vss sky130_fd_pr__cap_mim_m3_1 w=6.8 l=6.8
xch2n fp fn rp rn m2 m2b vdd vss chopper wnmos=4 lnmos=0.15 wpmos=0.42 lpmos=0.15
xrsp rp syp vss sky130_fd_pr__res_high_po w=5.73 l=262
xrsn rn syn vss sky130_fd_pr__res_high_po w=5.73 l=262
xch2p lp ln hp hn m2 m2b vdd vss chopper wnmos=0.42 lnmos=0.15 wpmos=8 lpmos=0.15
cw1 xp vss 3f
cw2 xn vss 3f
cw3 rp vss 3f
cw4 rn vss 3f

* injection
vinjp sxp syp dc 0 ac 0
vinjn sxn syn dc 0 ac 0
iinjp 0 sxp dc 0 ac 0
iinjn 0 sxn dc 0 ac 0

* input and dac resistors
vin in0 0 0.45
rsrcp in0 inp 1k
rsrcn in0 inn 1k
xr1p inp xp vss sky130_fd_pr__res_high_po w=1.41 l=1775
xr1n inn xn vss sky130_fd_pr__res_high_po w=1.41 l=1775
vdac dac 0 0.45
xrdp dac xp vss sky130_fd_pr__res_high_po w=1.41 l=1775
xrdn dac xn vss sky130_fd_pr__res_high_po w=1.41 l=1775

* integrating capacitors
xc1p x1p xp sky130_fd_pr__cap_mim_m3_1 w=69.7 l=69.7
xc1n x1n xn sky130_fd_pr__cap_mim_m3_1 w=69.7 l=69.7

* integrator 2 input and sum load
vx2 x2s 0 0.65
xr2p x1p x2s vss sky130_fd_pr__res_high_po w=1.41 l=1775
xr2n x1n x2s vss sky130_fd_pr__res_high_po w=1.41 l=1775
csump x1p 0 0.25p
csumn x1n 0 0.25p

.save sxp sxn syp syn x1p x1n ginp ginn vinjp#branch vinjn#branch

.control
set num_threads=1

* input capacitance of one pair device, for the chopper-edge charge loss
op
let cin = -@m.xota.xm1.msky130_fd_pr__pfet_01v8_lvt[cgs]

* differential, voltage then current
alter vinjp acmag = 1
alter vinjn acmag = -1
ac dec 40 1k 1g
alter vinjp acmag = 0
alter vinjn acmag = 0
alter iinjp acmag = 1
alter iinjn acmag = -1
ac dec 40 1k 1g

* common mode, voltage then current
alter iinjp acmag = 0
alter iinjn acmag = 0
alter vinjp acmag = 1
alter vinjn acmag = 1
ac dec 40 1k 1g
alter vinjp acmag = 0
alter vinjn acmag = 0
alter iinjp acmag = 1
alter iinjn acmag = 1
ac dec 40 1k 1g

* loop gains, T = (Tv Ti - 1) / (Tv + Ti + 2)
let tvd = -(ac1.syp - ac1.syn) / (ac1.sxp - ac1.sxn)
let iyd = ac2.vinjp#branch - ac2.vinjn#branch
let tid = iyd / (2 - iyd)
let td = (tvd * tid - 1) / (tvd + tid + 2)
let tvc = -(ac3.syp + ac3.syn) / (ac3.sxp + ac3.sxn)
let iyc = ac4.vinjp#branch + ac4.vinjn#branch
let tic = iyc / (2 - iyc)
let tc = (tvc * tic - 1) / (tvc + tic + 2)

* ota gain, loop gain over the feedback factor
let beta = (ac1.ginn - ac1.ginp) / (ac1.x1p - ac1.x1n)
let aol = td / beta

setplot ac4
let tdm = mag(td)
let tdp = 180 / pi * cph(td)
let tcm = mag(tc)
let tcp = 180 / pi * cph(tc)
let aolm = mag(aol)
meas ac fdm when tdm = 1 fall = last > /dev/null
meas ac fcm when tcm = 1 fall = last > /dev/null
meas ac fu when aolm = 1 fall = last > /dev/null
meas ac pdm find tdp at = fdm > /dev/null
meas ac pcm find tcp at = fcm > /dev/null
let dmpm = 180 + pdm
let cmpm = 180 + pcm
let gbw = fu / 1e6
echo "dm_phase_margin_deg = $&dmpm"
echo "cm_phase_margin_deg = $&cmpm"
echo "gbw_mhz = $&gbw"

* charge lost at a chopper edge as a share of one clock's charge, 2 Cin / (C1 2 pi GBW T)
let loss = 100 * 2 * op1.cin / (9.78e-12 * 2 * pi * fu * 325.52e-9)
echo "charge_loss_pct = $&loss"
.endc
.end
