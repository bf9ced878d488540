* copies of the drawn R1, R1t and C1 of integrator 1, read by op and ac ahead of
* the transient so that the charge balance takes R1 C1 at the run's corner
vrc_top rc_top 0 0.46
xr1_copy rc_top rc_r1 0 sky130_fd_pr__res_high_po w=1.41 l=1732.6
vrc_r1 rc_r1 0 0.44
xr1t_copy rc_top rc_r1t 0 sky130_fd_pr__res_high_po w=1.41 l=1721.3
vrc_r1t rc_r1t 0 0.44
vrc_c1 rc_c1 0 0.45 ac 1
xc1_copy rc_c1 0 sky130_fd_pr__cap_mim_m3_1 w=69.7 l=69.7
