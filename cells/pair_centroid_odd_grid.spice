* pfet_g5v0d10v5 pair at sizes of an odd number of 5 nm steps: four units of two 1.455 um by 1.705 um fingers a side,
* ABBA over BAAB
.subckt pair_centroid_odd_grid da db ga gb s b
xma da ga s b sky130_fd_pr__pfet_g5v0d10v5 w=1.455 l=1.705 m=8
xmb db gb s b sky130_fd_pr__pfet_g5v0d10v5 w=1.455 l=1.705 m=8
.ends
