differential pair drain capacitance testbench

* each cell is placed twice, once with da driven and once with db driven, while the
* other drain sits on a dc source at vdd/2 so its coupling counts as load to ac ground
* gates, source and body are tied together, so both devices are off

vsupply vdd 0 {vdd}

* pair_interdigitated_small
xis_a is_a_da is_a_db vdd vdd vdd vdd pair_interdigitated_small
vis_a_da is_a_da 0 dc {vdd/2} ac 1
vis_a_db is_a_db 0 dc {vdd/2}
xis_b is_b_da is_b_db vdd vdd vdd vdd pair_interdigitated_small
vis_b_da is_b_da 0 dc {vdd/2}
vis_b_db is_b_db 0 dc {vdd/2} ac 1

* pair_centroid_small
xcs_a cs_a_da cs_a_db vdd vdd vdd vdd pair_centroid_small
vcs_a_da cs_a_da 0 dc {vdd/2} ac 1
vcs_a_db cs_a_db 0 dc {vdd/2}
xcs_b cs_b_da cs_b_db vdd vdd vdd vdd pair_centroid_small
vcs_b_da cs_b_da 0 dc {vdd/2}
vcs_b_db cs_b_db 0 dc {vdd/2} ac 1

* pair_interdigitated_medium
xim_a im_a_da im_a_db 0 0 0 0 pair_interdigitated_medium
vim_a_da im_a_da 0 dc {vdd/2} ac 1
vim_a_db im_a_db 0 dc {vdd/2}
xim_b im_b_da im_b_db 0 0 0 0 pair_interdigitated_medium
vim_b_da im_b_da 0 dc {vdd/2}
vim_b_db im_b_db 0 dc {vdd/2} ac 1

* pair_interdigitated_large
xil_a il_a_da il_a_db 0 0 0 0 pair_interdigitated_large
vil_a_da il_a_da 0 dc {vdd/2} ac 1
vil_a_db il_a_db 0 dc {vdd/2}
xil_b il_b_da il_b_db 0 0 0 0 pair_interdigitated_large
vil_b_da il_b_da 0 dc {vdd/2}
vil_b_db il_b_db 0 dc {vdd/2} ac 1

* pair_centroid_medium
xcm_a cm_a_da cm_a_db 0 0 0 0 pair_centroid_medium
vcm_a_da cm_a_da 0 dc {vdd/2} ac 1
vcm_a_db cm_a_db 0 dc {vdd/2}
xcm_b cm_b_da cm_b_db 0 0 0 0 pair_centroid_medium
vcm_b_da cm_b_da 0 dc {vdd/2}
vcm_b_db cm_b_db 0 dc {vdd/2} ac 1

* pair_centroid_large
xcl_a cl_a_da cl_a_db 0 0 0 0 pair_centroid_large
vcl_a_da cl_a_da 0 dc {vdd/2} ac 1
vcl_a_db cl_a_db 0 dc {vdd/2}
xcl_b cl_b_da cl_b_db 0 0 0 0 pair_centroid_large
vcl_b_da cl_b_da 0 dc {vdd/2}
vcl_b_db cl_b_db 0 dc {vdd/2} ac 1

* pair_interdigitated_odd_grid
xio_a io_a_da io_a_db 0 0 0 0 pair_interdigitated_odd_grid
vio_a_da io_a_da 0 dc {vdd/2} ac 1
vio_a_db io_a_db 0 dc {vdd/2}
xio_b io_b_da io_b_db 0 0 0 0 pair_interdigitated_odd_grid
vio_b_da io_b_da 0 dc {vdd/2}
vio_b_db io_b_db 0 dc {vdd/2} ac 1

* pair_centroid_odd_grid
xco_a co_a_da co_a_db vdd vdd vdd vdd pair_centroid_odd_grid
vco_a_da co_a_da 0 dc {vdd/2} ac 1
vco_a_db co_a_db 0 dc {vdd/2}
xco_b co_b_da co_b_db vdd vdd vdd vdd pair_centroid_odd_grid
vco_b_da co_b_da 0 dc {vdd/2}
vco_b_db co_b_db 0 dc {vdd/2} ac 1

.control
ac lin 1 1meg 1meg

* a source's current flows into its positive node, so a capacitive load reads as
* negative imaginary current and the sign is flipped here
let omega = 2*pi*real(frequency)
let ca_is = -imag(i(vis_a_da))/omega
let cb_is = -imag(i(vis_b_db))/omega
let ca_cs = -imag(i(vcs_a_da))/omega
let cb_cs = -imag(i(vcs_b_db))/omega
let ca_im = -imag(i(vim_a_da))/omega
let cb_im = -imag(i(vim_b_db))/omega
let ca_il = -imag(i(vil_a_da))/omega
let cb_il = -imag(i(vil_b_db))/omega
let ca_cm = -imag(i(vcm_a_da))/omega
let cb_cm = -imag(i(vcm_b_db))/omega
let ca_cl = -imag(i(vcl_a_da))/omega
let cb_cl = -imag(i(vcl_b_db))/omega
let ca_io = -imag(i(vio_a_da))/omega
let cb_io = -imag(i(vio_b_db))/omega
let ca_co = -imag(i(vco_a_da))/omega
let cb_co = -imag(i(vco_b_db))/omega

* capacitances in farads for the post script
echo "pair_interdigitated_small $&ca_is $&cb_is" > pair_caps.txt
echo "pair_centroid_small $&ca_cs $&cb_cs" >> pair_caps.txt
echo "pair_interdigitated_medium $&ca_im $&cb_im" >> pair_caps.txt
echo "pair_interdigitated_large $&ca_il $&cb_il" >> pair_caps.txt
echo "pair_centroid_medium $&ca_cm $&cb_cm" >> pair_caps.txt
echo "pair_centroid_large $&ca_cl $&cb_cl" >> pair_caps.txt
echo "pair_interdigitated_odd_grid $&ca_io $&cb_io" >> pair_caps.txt
echo "pair_centroid_odd_grid $&ca_co $&cb_co" >> pair_caps.txt

* figures in fF
let cdrain_a_pair_interdigitated_small_ff = 1e15*ca_is
let cdrain_b_pair_interdigitated_small_ff = 1e15*cb_is
let cdrain_a_pair_centroid_small_ff = 1e15*ca_cs
let cdrain_b_pair_centroid_small_ff = 1e15*cb_cs
let cdrain_a_pair_interdigitated_medium_ff = 1e15*ca_im
let cdrain_b_pair_interdigitated_medium_ff = 1e15*cb_im
let cdrain_a_pair_interdigitated_large_ff = 1e15*ca_il
let cdrain_b_pair_interdigitated_large_ff = 1e15*cb_il
let cdrain_a_pair_centroid_medium_ff = 1e15*ca_cm
let cdrain_b_pair_centroid_medium_ff = 1e15*cb_cm
let cdrain_a_pair_centroid_large_ff = 1e15*ca_cl
let cdrain_b_pair_centroid_large_ff = 1e15*cb_cl
let cdrain_a_pair_interdigitated_odd_grid_ff = 1e15*ca_io
let cdrain_b_pair_interdigitated_odd_grid_ff = 1e15*cb_io
let cdrain_a_pair_centroid_odd_grid_ff = 1e15*ca_co
let cdrain_b_pair_centroid_odd_grid_ff = 1e15*cb_co
print cdrain_a_pair_interdigitated_small_ff cdrain_b_pair_interdigitated_small_ff
print cdrain_a_pair_centroid_small_ff cdrain_b_pair_centroid_small_ff
print cdrain_a_pair_interdigitated_medium_ff cdrain_b_pair_interdigitated_medium_ff
print cdrain_a_pair_interdigitated_large_ff cdrain_b_pair_interdigitated_large_ff
print cdrain_a_pair_centroid_medium_ff cdrain_b_pair_centroid_medium_ff
print cdrain_a_pair_centroid_large_ff cdrain_b_pair_centroid_large_ff
print cdrain_a_pair_interdigitated_odd_grid_ff cdrain_b_pair_interdigitated_odd_grid_ff
print cdrain_a_pair_centroid_odd_grid_ff cdrain_b_pair_centroid_odd_grid_ff
.endc

.end
