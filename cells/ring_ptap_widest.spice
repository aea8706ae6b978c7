* p-tap ring in place of the body strips of an nfet_g5v0d10v5 pair at the widest finger that the ring keeps within the
* latch-up distance: twelve units of two 25.55 um by 1 um fingers a side; the ring is the body b
.subckt ring_ptap_widest da db ga gb s b
xma da ga s b sky130_fd_pr__nfet_g5v0d10v5 w=25.55 l=1 m=24
xmb db gb s b sky130_fd_pr__nfet_g5v0d10v5 w=25.55 l=1 m=24
.ends
