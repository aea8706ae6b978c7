* 5 pF: three cap_mim_m3_1 units of 28.705 um by 28.705 um in one row
.subckt capacitor_medium top bot
xc1 top bot sky130_fd_pr__cap_mim_m3_1 w=28.705 l=28.705
xc2 top bot sky130_fd_pr__cap_mim_m3_1 w=28.705 l=28.705
xc3 top bot sky130_fd_pr__cap_mim_m3_1 w=28.705 l=28.705
.ends
