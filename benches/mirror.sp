current mirror ratio testbench

* each input is fed ibias through a 0 V source that reads the current the diode takes,
* and each output drain is held at vdd/2 by a source that reads the copied current

vsupply vdd 0 {vdd}

* mirror_small
ism vdd sm_feed {ibias}
vsm_in sm_feed sm_in 0
xsm sm_in sm_out 0 0 mirror_small
vsm_out sm_out 0 {vdd/2}

* mirror_medium
imd vdd md_feed {ibias}
vmd_in md_feed md_in 0
xmd md_in md_out 0 0 mirror_medium
vmd_out md_out 0 {vdd/2}

* mirror_large
ilg vdd lg_feed {ibias}
vlg_in lg_feed lg_in 0
xlg lg_in lg_out 0 0 mirror_large
vlg_out lg_out 0 {vdd/2}

* mirror_load, a pmos mirror whose input current is pulled to ground
ild ld_feed 0 {ibias}
vld_in ld_in ld_feed 0
xld ld_in ld_out vdd vdd mirror_load
vld_out ld_out 0 {vdd/2}

.control
op

* a source's current flows into its positive node, so the nmos outputs, which sink
* current from their sources, are negated
let iin_sm = i(vsm_in)
let iout_sm = -i(vsm_out)
let iin_md = i(vmd_in)
let iout_md = -i(vmd_out)
let iin_lg = i(vlg_in)
let iout_lg = -i(vlg_out)
let iin_ld = i(vld_in)
let iout_ld = i(vld_out)

* currents in amperes for the post script
echo "mirror_small $&iin_sm $&iout_sm" > mirror_currents.txt
echo "mirror_medium $&iin_md $&iout_md" >> mirror_currents.txt
echo "mirror_large $&iin_lg $&iout_lg" >> mirror_currents.txt
echo "mirror_load $&iin_ld $&iout_ld" >> mirror_currents.txt

* figures in nA
let iin_mirror_small_na = 1e9*iin_sm
let iout_mirror_small_na = 1e9*iout_sm
let iin_mirror_medium_na = 1e9*iin_md
let iout_mirror_medium_na = 1e9*iout_md
let iin_mirror_large_na = 1e9*iin_lg
let iout_mirror_large_na = 1e9*iout_lg
let iin_mirror_load_na = 1e9*iin_ld
let iout_mirror_load_na = 1e9*iout_ld
print iin_mirror_small_na iout_mirror_small_na
print iin_mirror_medium_na iout_mirror_medium_na
print iin_mirror_large_na iout_mirror_large_na
print iin_mirror_load_na iout_mirror_load_na
.endc

.end
