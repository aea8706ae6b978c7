* n-tap ring in n-well in place of the body strips of a PMOS interdigitated pair of four units of two 2 um by 2 um fingers a side; the ring is the body b
.subckt ring_nwell_small da db ga gb s b
xma da ga s b sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 m=8
xmb db gb s b sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 m=8
.ends
