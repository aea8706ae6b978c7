* 1:20, the second-stage sink: nfet_g5v0d10v5 units of two 2.1 um by 4 um fingers, reference in the middle
.subckt mirror_large in out s b
xref in in s b sky130_fd_pr__nfet_g5v0d10v5 w=4.2 l=4 nf=2
xout out in s b sky130_fd_pr__nfet_g5v0d10v5 w=84 l=4 nf=40
.ends
