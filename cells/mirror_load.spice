* 1:1 comparator load M3, M4: pfet_g5v0d10v5, reference and output each two half-width units of two 1.05 um by 10 um
* fingers, written finger by finger so that ngspice picks the model bin of one finger, as in the extracted netlist
.subckt mirror_load in out s b
xref in in s b sky130_fd_pr__pfet_g5v0d10v5 w=1.05 l=10 m=4
xout out in s b sky130_fd_pr__pfet_g5v0d10v5 w=1.05 l=10 m=4
.ends
