* Models for the tests of the kit facts
.subckt sky130_fd_pr__cap_mim_m3_1 c0 c1 mult=1
+ w=1 l=1
c1 c0 c1 c={2e-15*w*l}
.ends sky130_fd_pr__cap_mim_m3_1

.subckt sky130_fd_pr__res_xhigh_po r0 r1 sub mult=1
r1 r0 r1 1k
.ends sky130_fd_pr__res_xhigh_po
