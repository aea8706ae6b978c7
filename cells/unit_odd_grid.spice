* unit device at sizes of an odd number of 5 nm steps: four nfet_g5v0d10v5 fingers of 1.455 um by 1.705 um
.subckt unit_odd_grid d g s b
xm d g s b sky130_fd_pr__nfet_g5v0d10v5 w=1.455 l=1.705 m=4
.ends
