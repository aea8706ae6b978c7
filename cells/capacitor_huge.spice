* 100 pF: 55 cap_mim_m3_1 units of 29.985 um by 29.985 um in seven rows of eight, the top row holding seven
.subckt capacitor_huge top bot
xc1 top bot sky130_fd_pr__cap_mim_m3_1 w=29.985 l=29.985
xc2 top bot sky130_fd_pr__cap_mim_m3_1 w=29.985 l=29.985
xc3 top bot sky130_fd_pr__cap_mim_m3_1 w=29.985 l=29.985
xc4 top bot sky130_fd_pr__cap_mim_m3_1 w=29.985 l=29.985
xc5 top bot sky130_fd_pr__cap_mim_m3_1 w=29.985 l=29.985
xc6 top bot sky130_fd_pr__cap_mim_m3_1 w=29.985 l=29.985
xc7 top bot sky130_fd_pr__cap_mim_m3_1 w=29.985 l=29.985
xc8 top bot sky130_fd_pr__cap_mim_m3_1 w=29.985 l=29.985
xc9 top bot sky130_fd_pr__cap_mim_m3_1 w=29.985 l=29.985
xc10 top bot sky130_fd_pr__cap_mim_m3_1 w=29.985 l=29.985
xc11 top bot sky130_fd_pr__cap_mim_m3_1 w=29.985 l=29.985
xc12 top bot sky130_fd_pr__cap_mim_m3_1 w=29.985 l=29.985
xc13 top bot sky130_fd_pr__cap_mim_m3_1 w=29.985 l=29.985
xc14 top bot sky130_fd_pr__cap_mim_m3_1 w=29.985 l=29.985
xc15 top bot sky130_fd_pr__cap_mim_m3_1 w=29.985 l=29.985
xc16 top bot sky130_fd_pr__cap_mim_m3_1 w=29.985 l=29.985
xc17 top bot sky130_fd_pr__cap_mim_m3_1 w=29.985 l=29.985
xc18 top bot sky130_fd_pr__cap_mim_m3_1 w=29.985 l=29.985
xc19 top bot sky130_fd_pr__cap_mim_m3_1 w=29.985 l=29.985
xc20 top bot sky130_fd_pr__cap_mim_m3_1 w=29.985 l=29.985
xc21 top bot sky130_fd_pr__cap_mim_m3_1 w=29.985 l=29.985
xc22 top bot sky130_fd_pr__cap_mim_m3_1 w=29.985 l=29.985
xc23 top bot sky130_fd_pr__cap_mim_m3_1 w=29.985 l=29.985
xc24 top bot sky130_fd_pr__cap_mim_m3_1 w=29.985 l=29.985
xc25 top bot sky130_fd_pr__cap_mim_m3_1 w=29.985 l=29.985
xc26 top bot sky130_fd_pr__cap_mim_m3_1 w=29.985 l=29.985
xc27 top bot sky130_fd_pr__cap_mim_m3_1 w=29.985 l=29.985
xc28 top bot sky130_fd_pr__cap_mim_m3_1 w=29.985 l=29.985
xc29 top bot sky130_fd_pr__cap_mim_m3_1 w=29.985 l=29.985
xc30 top bot sky130_fd_pr__cap_mim_m3_1 w=29.985 l=29.985
xc31 top bot sky130_fd_pr__cap_mim_m3_1 w=29.985 l=29.985
xc32 top bot sky130_fd_pr__cap_mim_m3_1 w=29.985 l=29.985
xc33 top bot sky130_fd_pr__cap_mim_m3_1 w=29.985 l=29.985
xc34 top bot sky130_fd_pr__cap_mim_m3_1 w=29.985 l=29.985
xc35 top bot sky130_fd_pr__cap_mim_m3_1 w=29.985 l=29.985
xc36 top bot sky130_fd_pr__cap_mim_m3_1 w=29.985 l=29.985
xc37 top bot sky130_fd_pr__cap_mim_m3_1 w=29.985 l=29.985
xc38 top bot sky130_fd_pr__cap_mim_m3_1 w=29.985 l=29.985
xc39 top bot sky130_fd_pr__cap_mim_m3_1 w=29.985 l=29.985
xc40 top bot sky130_fd_pr__cap_mim_m3_1 w=29.985 l=29.985
xc41 top bot sky130_fd_pr__cap_mim_m3_1 w=29.985 l=29.985
xc42 top bot sky130_fd_pr__cap_mim_m3_1 w=29.985 l=29.985
xc43 top bot sky130_fd_pr__cap_mim_m3_1 w=29.985 l=29.985
xc44 top bot sky130_fd_pr__cap_mim_m3_1 w=29.985 l=29.985
xc45 top bot sky130_fd_pr__cap_mim_m3_1 w=29.985 l=29.985
xc46 top bot sky130_fd_pr__cap_mim_m3_1 w=29.985 l=29.985
xc47 top bot sky130_fd_pr__cap_mim_m3_1 w=29.985 l=29.985
xc48 top bot sky130_fd_pr__cap_mim_m3_1 w=29.985 l=29.985
xc49 top bot sky130_fd_pr__cap_mim_m3_1 w=29.985 l=29.985
xc50 top bot sky130_fd_pr__cap_mim_m3_1 w=29.985 l=29.985
xc51 top bot sky130_fd_pr__cap_mim_m3_1 w=29.985 l=29.985
xc52 top bot sky130_fd_pr__cap_mim_m3_1 w=29.985 l=29.985
xc53 top bot sky130_fd_pr__cap_mim_m3_1 w=29.985 l=29.985
xc54 top bot sky130_fd_pr__cap_mim_m3_1 w=29.985 l=29.985
xc55 top bot sky130_fd_pr__cap_mim_m3_1 w=29.985 l=29.985
.ends
