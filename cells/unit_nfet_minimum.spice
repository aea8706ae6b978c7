* unit device at the kit's minimum size: two nfet_g5v0d10v5 fingers of 0.42 um by 0.5 um
.subckt unit_nfet_minimum d g s b
xm d g s b sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 m=2
.ends
