* static controls
vm0 m0_src 0 {mode0*vdd}
rm0 m0_src mode0 1k
vm1 m1_src 0 {mode1*vdd}
rm1 m1_src mode1 1k
vbyp byp_src 0 {chopbyp*vdd}
rbyp byp_src chopbyp 1k
