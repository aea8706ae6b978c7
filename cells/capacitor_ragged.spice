* 25 pF: 14 cap_mim_m3_1 units of 29.715 um by 29.715 um in four rows of four, the top row holding two
.subckt capacitor_ragged top bot
xc1 top bot sky130_fd_pr__cap_mim_m3_1 w=29.715 l=29.715
xc2 top bot sky130_fd_pr__cap_mim_m3_1 w=29.715 l=29.715
xc3 top bot sky130_fd_pr__cap_mim_m3_1 w=29.715 l=29.715
xc4 top bot sky130_fd_pr__cap_mim_m3_1 w=29.715 l=29.715
xc5 top bot sky130_fd_pr__cap_mim_m3_1 w=29.715 l=29.715
xc6 top bot sky130_fd_pr__cap_mim_m3_1 w=29.715 l=29.715
xc7 top bot sky130_fd_pr__cap_mim_m3_1 w=29.715 l=29.715
xc8 top bot sky130_fd_pr__cap_mim_m3_1 w=29.715 l=29.715
xc9 top bot sky130_fd_pr__cap_mim_m3_1 w=29.715 l=29.715
xc10 top bot sky130_fd_pr__cap_mim_m3_1 w=29.715 l=29.715
xc11 top bot sky130_fd_pr__cap_mim_m3_1 w=29.715 l=29.715
xc12 top bot sky130_fd_pr__cap_mim_m3_1 w=29.715 l=29.715
xc13 top bot sky130_fd_pr__cap_mim_m3_1 w=29.715 l=29.715
xc14 top bot sky130_fd_pr__cap_mim_m3_1 w=29.715 l=29.715
.ends
