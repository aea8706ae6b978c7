* 1:4 at sizes of an odd number of 5 nm steps: nfet_g5v0d10v5 units of two 1.455 um by 4.005 um fingers
.subckt mirror_odd_grid in out s b
xref in in s b sky130_fd_pr__nfet_g5v0d10v5 w=1.455 l=4.005 m=2
xout out in s b sky130_fd_pr__nfet_g5v0d10v5 w=1.455 l=4.005 m=8
.ends
