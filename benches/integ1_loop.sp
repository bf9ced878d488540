integrator 1 loops as phasedchop loads it, broken inside the core at the nmos cascode sources
* phasedchop.loop_bench splits each cascode source from its Rs and puts vloopp, vloopn,
* iloopp and iloopn of the core there, all at zero until the control block sets them

* supplies, bias and references
vdd vdd 0 {vdd}
vss vss 0 0
vvref vref 0 {vref}
iibias vdd ibias 5u
xbias ibias ib1 ib2 vdd vss bias
xcmref vref cm65 cm80 vss cmref

* normal mode
vmode0 mode0 0 0
vmode1 mode1 0 0
xmux mode0 mode1 vref ladp ladn sm st vdd vss testmux

* chopper held straight
vm1 m1 0 {vdd}
vm1b m1b 0 0
vm2 m2 0 {vdd}
vm2b m2b 0 0

* input through 1 kohm, dac outputs at mid level
vin in0 0 0.45
rsrcp in0 inp 1k
rsrcn in0 inn 1k
vdac dac 0 0.45
xint1 inp inn ladp ladn dac dac sm st x1p x1n m1 m1b m2 m2b ib1 cm65 vdd vss integ1

* integrator 2 input resistors and the sum's x1 branch
vx2 x2s 0 0.65
xr2p x1p x2s vss sky130_fd_pr__res_high_po w=0.35 l=410
xr2n x1n x2s vss sky130_fd_pr__res_high_po w=0.35 l=410
vsum sum 0 0.72
xcf1p x1n sum sky130_fd_pr__cap_mim_m3_1 w=13.27 l=13.27
xcf1n x1p sum sky130_fd_pr__cap_mim_m3_1 w=13.27 l=13.27
xrf1p x1n sum vss sky130_fd_pr__res_high_po w=0.35 l=5022
xrf1n x1p sum vss sky130_fd_pr__res_high_po w=0.35 l=5022
cwx1p x1p vss 20f
cwx1n x1n vss 20f

.save xint1.xcore.sp xint1.xcore.sn xint1.xcore.sp_rs xint1.xcore.sn_rs
.save v.xint1.xcore.vloopp#branch v.xint1.xcore.vloopn#branch

.control
set num_threads=1

* differential, voltage then current
alter v.xint1.xcore.vloopp acmag = 1
alter v.xint1.xcore.vloopn acmag = -1
ac dec 40 1k 1g
alter v.xint1.xcore.vloopp acmag = 0
alter v.xint1.xcore.vloopn acmag = 0
alter i.xint1.xcore.iloopp acmag = 1
alter i.xint1.xcore.iloopn acmag = -1
ac dec 40 1k 1g

* common mode, voltage then current
alter i.xint1.xcore.iloopp acmag = 0
alter i.xint1.xcore.iloopn acmag = 0
alter v.xint1.xcore.vloopp acmag = 1
alter v.xint1.xcore.vloopn acmag = 1
ac dec 40 1k 1g
alter v.xint1.xcore.vloopp acmag = 0
alter v.xint1.xcore.vloopn acmag = 0
alter i.xint1.xcore.iloopp acmag = 1
alter i.xint1.xcore.iloopn acmag = 1
ac dec 40 1k 1g

* loop gains, T = (Tv Ti - 1) / (Tv + Ti + 2)
let tvd = -(ac1.xint1.xcore.sp_rs - ac1.xint1.xcore.sn_rs) / (ac1.xint1.xcore.sp - ac1.xint1.xcore.sn)
let iyd = ac2.v.xint1.xcore.vloopp#branch - ac2.v.xint1.xcore.vloopn#branch
let tid = iyd / (2 - iyd)
let td = (tvd * tid - 1) / (tvd + tid + 2)
let tvc = -(ac3.xint1.xcore.sp_rs + ac3.xint1.xcore.sn_rs) / (ac3.xint1.xcore.sp + ac3.xint1.xcore.sn)
let iyc = ac4.v.xint1.xcore.vloopp#branch + ac4.v.xint1.xcore.vloopn#branch
let tic = iyc / (2 - iyc)
let tc = (tvc * tic - 1) / (tvc + tic + 2)

setplot ac4
let tdm = mag(td)
let tdp = 180 / pi * cph(td)
let tcm = mag(tc)
let tcp = 180 / pi * cph(tc)
meas ac fdm when tdm = 1 fall = last > /dev/null
meas ac fcm when tcm = 1 fall = last > /dev/null
meas ac pdm find tdp at = fdm > /dev/null
meas ac pcm find tcp at = fcm > /dev/null
let dmpm = 180 + pdm
let cmpm = 180 + pcm
let fdm_mhz = fdm / 1e6
let fcm_mhz = fcm / 1e6
echo "dm_phase_margin_deg = $&dmpm"
echo "cm_phase_margin_deg = $&cmpm"
echo "dm_crossover_mhz = $&fdm_mhz"
echo "cm_crossover_mhz = $&fcm_mhz"
.endc
.end
