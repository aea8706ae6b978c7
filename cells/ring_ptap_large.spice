* p-tap ring in place of the body strips of an NMOS interdigitated pair of four units of two 8 um by 4 um fingers a side; the ring is the body b
.subckt ring_ptap_large da db ga gb s b
xma da ga s b sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 m=8
xmb db gb s b sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 m=8
.ends
