.subckt ota1 inp inn fp fn sp sn lp ln hp hn outp outn ib cmo vdd vss

* bias mirror from ib
xmb0 ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 8/1 keeps the mirror overdrive near 0.2 V so the loads stay saturated at 0.35 V

* input pair and tail
xmt tail ib vdd vdd sky130_fd_pr__pfet_01v8 w=52 l=1 nf=1 ad=15.08 as=15.08 pd=104.58 ps=104.58
* 30 uA tail
xm1 fp inp tail tail sky130_fd_pr__pfet_01v8_lvt w=24 l=1 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
xm2 fn inn tail tail sky130_fd_pr__pfet_01v8_lvt w=24 l=1 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
* l=1 keeps the pair ro well above the Rs path, because the cascode offset is divided by gm1 times that ro

* nmos sinks, fixed part and cmfb part
xmfp fp nref vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmfn fn nref vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* about 6 uA each, well under the load current, so a starved pair cannot hold the outputs at the rail
xmsp fp vcm vss vss sky130_fd_pr__nfet_01v8 w=35 l=2 nf=1 ad=10.15 as=10.15 pd=70.58 ps=70.58
xmsn fn vcm vss vss sky130_fd_pr__nfet_01v8 w=35 l=2 nf=1 ad=10.15 as=10.15 pd=70.58 ps=70.58
* cmfb share 22 uA, 4.4 times the diode

* nmos cascodes
xmcp o1p vbn sp vss sky130_fd_pr__nfet_01v8 w=40 l=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmcn o1n vbn sn vss sky130_fd_pr__nfet_01v8 w=40 l=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
* wide for a low 1/gm so Rs dominates tau_c, long because their offset is not chopped

* pmos loads and cascodes
xmlp lp ib vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=1 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
xmln ln ib vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=1 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
* 14 uA each
xmkp o1p vbp hp vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=3 nf=1 ad=17.4 as=17.4 pd=120.58 ps=120.58
xmkn o1n vbp hn vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=3 nf=1 ad=17.4 as=17.4 pd=120.58 ps=120.58
* lvt for headroom at 1.62 V, large because their offset is not chopped

* second stage
xmop outp o1p vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.5 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58
xmon outn o1n vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.5 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58
* narrow for a high gate voltage, keeps the nmos cascode out of triode at ff
xmpp outp ib vdd vdd sky130_fd_pr__pfet_01v8 w=52.8 l=1 nf=1 ad=15.312 as=15.312 pd=106.18 ps=106.18
xmpn outn ib vdd vdd sky130_fd_pr__pfet_01v8 w=52.8 l=1 nf=1 ad=15.312 as=15.312 pd=106.18 ps=106.18
* 33 uA each, so gm2 keeps the second pole above the drawn core's wiring at o1 and x1

* miller compensation
* 1.3 pF sets the gbw, 8.8 kohm puts the zero near the gbw for phase margin with the tau_c pole
xrzp o1p zp vss sky130_fd_pr__res_high_po w=1.41 l=38
xrzn o1n zn vss sky130_fd_pr__res_high_po w=1.41 l=38
xccp zp outp sky130_fd_pr__cap_mim_m3_1 w=25.3 l=25.3
xccn zn outn sky130_fd_pr__cap_mim_m3_1 w=25.3 l=25.3

* common-mode sense, 500 kohm per side
xrsp outp cms vss sky130_fd_pr__res_high_po w=0.35 l=540
xrsn outn cms vss sky130_fd_pr__res_high_po w=0.35 l=540
xcsp outp cms sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcsn outn cms sky130_fd_pr__cap_mim_m3_1 w=7 l=7
* The sense caps outweigh the resistor ratio, so cms leads the output cm near the cmfb
* crossover. The sense node's wiring does not follow the MIM corner and would otherwise lag.
* the sense node is tied back to cmo at twice the sense conductance, so only a third
* of the output cm reaches the cmfb pair, which runs in weak inversion for headroom at 1.62 V
xrat cms cmo vss sky130_fd_pr__res_high_po w=0.35 l=125
xcat cms cmo sky130_fd_pr__cap_mim_m3_1 w=10.3 l=10.3

* cmfb amplifier
xmct ctail ib vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
* 10 uA
xmc1 vcm cms ctail ctail sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmc2 dref cmo ctail ctail sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmd1 vcm vcm vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmd2 dref dref vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* diodes at 5 uA, the pair at w=8 stays in weak inversion

* nmos cascode bias, replica of cascode, Rs and fold node
xmbn vbn ib vdd vdd sky130_fd_pr__pfet_01v8 w=3.2 l=1 nf=1 ad=0.928 as=0.928 pd=6.98 ps=6.98
xmrn vbn vbn rn1 vss sky130_fd_pr__nfet_01v8 w=5.33 l=2 nf=1 ad=1.5457 as=1.5457 pd=11.24 ps=11.24
xrn1 rn1 rn2 vss sky130_fd_pr__res_high_po w=0.35 l=120
xrn2 rn2 vss vss sky130_fd_pr__res_high_po w=0.35 l=125
* 2.4 uA through 7.5 Rs and 140 k puts the fold node near 0.4 V

* pmos cascode bias
xmbr nref ib vdd vdd sky130_fd_pr__pfet_01v8 w=3.2 l=1 nf=1 ad=0.928 as=0.928 pd=6.98 ps=6.98
xmnr nref nref vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmns vbp nref vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* long reference, shared with the fixed sinks
xrp vdd rp1 vss sky130_fd_pr__res_high_po w=0.35 l=190
xmrp vbp vbp rp1 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=3 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 0.35 V across the pmos loads
.ends
