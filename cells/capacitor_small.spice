* 1 pF: one cap_mim_m3_1 unit of 22.195 um by 22.195 um
.subckt capacitor_small top bot
xc1 top bot sky130_fd_pr__cap_mim_m3_1 w=22.195 l=22.195
.ends
