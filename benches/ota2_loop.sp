ota2 loop gain by double injection, integrator 2 with its sum load

vdd vdd 0 {vdd}
vss vss 0 0
ib ib vss 5u
vcmo cmo 0 0.8
vcmi cmi 0 0.65

* first-integrator outputs, with a dc servo that nulls the differential output
* the inductor passes the servo at the operating point and removes it from the ac runs
ex1p x1p cmi sf 0 0.5
ex1n x1n cmi sf 0 -0.5
esrv sd 0 x2p x2n 1
lsrv sd sf 1e9
rsrv sf 0 1

* integrator 2 drawn out here, because its loops are opened at the ota outputs inside it
xr1 x1p sp vss sky130_fd_pr__res_high_po w=0.35 l=410
xr2 x1n sn vss sky130_fd_pr__res_high_po w=0.35 l=410
xc1 sp x2p sky130_fd_pr__cap_mim_m3_1 w=34 l=34
xc2 sn x2n sky130_fd_pr__cap_mim_m3_1 w=34 l=34
cw1 sp vss 20f
cw2 sn vss 20f
cw3 x2p vss 40f
cw4 x2n vss 40f
xota sn sp op on x2p x2n ib cmo vdd vss ota2
vip op x2p dc 0 ac 1
vin on x2n dc 0 ac 1 180
iip 0 x2p dc 0 ac 0
iin 0 x2n dc 0 ac 0 180

* sum load, x1 and bit branches at ac ground
csp x2p qp 0.45p
csn x2n qn 0.45p
cxp qp 0 0.25p
cxn qn 0 0.25p
cbp qp 0 0.1p
cbn qn 0 0.1p
xrp x2p qp vss sky130_fd_pr__res_high_po w=0.35 l=5140
xrn x2n qn vss sky130_fd_pr__res_high_po w=0.35 l=5140
vclk clk 0 0
* comparator held in precharge, where its input capacitance is lowest
xsa qp qn clk sb rb vdd vss strongarm
csb sb 0 2f
crb rb 0 2f

* open-loop copy for gain and bandwidth, c2 returned to ac ground
ib2 ib2 vss 5u
vinp2 inp2 cmi dc 0 ac 0.5
vinn2 inn2 cmi dc 0 ac 0.5 180
xota2 inp2 inn2 op2 on2 op2 on2 ib2 cmo vdd vss ota2
xc3 cmi op2 sky130_fd_pr__cap_mim_m3_1 w=34 l=34
xc4 cmi on2 sky130_fd_pr__cap_mim_m3_1 w=34 l=34
cw5 op2 vss 40f
cw6 on2 vss 40f
csp2 op2 qp2 0.45p
csn2 on2 qn2 0.45p
cxp2 qp2 0 0.35p
cxn2 qn2 0 0.35p
xrp2 op2 qp2 vss sky130_fd_pr__res_high_po w=0.35 l=5140
xrn2 on2 qn2 vss sky130_fd_pr__res_high_po w=0.35 l=5140
xsa2 qp2 qn2 clk sb2 rb2 vdd vss strongarm
csb2 sb2 0 2f
crb2 rb2 0 2f

.control
set num_threads=1

* differential mode
ac dec 20 1 1g
let vo1 = v(op)
let vy1 = v(x2p)
let beta = (v(sp)-v(sn))/(v(x2p)-v(x2n))
let adm = v(op2)-v(on2)
alter vip acmag = 0
alter vin acmag = 0
alter iip acmag = 1
alter iin acmag = 1
ac dec 20 1 1g
let i2 = i(vip)
let tv = -ac1.vo1/ac1.vy1
let ti = -i2/(i2+1)
let tdm = (tv*ti-1)/(tv+ti+2)
let tdm_db = db(tdm)
let tdm_ph = 180/pi*cph(tdm)
meas ac fu_dm when tdm_db=0 fall=1 > /dev/null
meas ac ph_dm find tdm_ph at=fu_dm > /dev/null
let dm_phase_margin_deg = 180 + ph_dm
echo "dm_phase_margin_deg = $&dm_phase_margin_deg"
let adm_db = db(ac1.adm)
let gain_db = adm_db[0]
let aloop_db = db(tdm/ac1.beta)
meas ac gbw when aloop_db=0 fall=1 > /dev/null
let gbw_mhz = gbw/1e6
echo "gain_db = $&gain_db"
echo "gbw_mhz = $&gbw_mhz"

* common mode
alter vip acmag = 1
alter vin acmag = 1
alter vin acphase = 0
alter iip acmag = 0
alter iin acmag = 0
ac dec 20 1 1g
let vo3 = v(op)
let vy3 = v(x2p)
alter vip acmag = 0
alter vin acmag = 0
alter iip acmag = 1
alter iin acmag = 1
alter iin acphase = 0
ac dec 20 1 1g
let i4 = i(vip)
let tvc = -ac3.vo3/ac3.vy3
let tic = -i4/(i4+1)
let tcm = (tvc*tic-1)/(tvc+tic+2)
let tcm_db = db(tcm)
let tcm_ph = 180/pi*cph(tcm)
meas ac fu_cm when tcm_db=0 fall=1 > /dev/null
meas ac ph_cm find tcm_ph at=fu_cm > /dev/null
let cm_phase_margin_deg = 180 + ph_cm
echo "cm_phase_margin_deg = $&cm_phase_margin_deg"
.endc
.end
