* unit device at the longest modelled length: four pfet_g5v0d10v5 fingers of 0.42 um by 20 um
.subckt unit_pfet_longest d g s b
xm d g s b sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 m=4
.ends
