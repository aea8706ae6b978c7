* 1:1 comparator load M3, M4: pfet_g5v0d10v5 units of two 2.1 um by 4 um fingers
.subckt mirror_load in out s b
xref in in s b sky130_fd_pr__pfet_g5v0d10v5 w=4.2 l=4 nf=2
xout out in s b sky130_fd_pr__pfet_g5v0d10v5 w=4.2 l=4 nf=2
.ends
