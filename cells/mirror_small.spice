* 1:1 discharge copy I1: nfet_g5v0d10v5 units of two 2.1 um by 8 um fingers, written finger by finger
* so that ngspice picks the model bin of a 2.1 um finger, as in the extracted netlist
.subckt mirror_small in out s b
xref in in s b sky130_fd_pr__nfet_g5v0d10v5 w=2.1 l=8 m=2
xout out in s b sky130_fd_pr__nfet_g5v0d10v5 w=2.1 l=8 m=2
.ends
