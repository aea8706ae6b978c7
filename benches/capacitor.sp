MiM capacitor array value testbench

* the top plate is driven, the bottom plate sits at ac ground, as the hold capacitor does

xs tops 0 capacitor_small
vs tops 0 dc {vdd/2} ac 1
xm topm 0 capacitor_medium
vm topm 0 dc {vdd/2} ac 1
xl topl 0 capacitor_large
vl topl 0 dc {vdd/2} ac 1
xh toph 0 capacitor_huge
vh toph 0 dc {vdd/2} ac 1
xr topr 0 capacitor_ragged
vr topr 0 dc {vdd/2} ac 1

.control
ac lin 1 100k 100k

* a source's current flows into its positive node, so the sign is flipped
let omega = 2*pi*real(frequency)
let cs = -imag(i(vs))/omega
let cm = -imag(i(vm))/omega
let cl = -imag(i(vl))/omega
let ch = -imag(i(vh))/omega
let cr = -imag(i(vr))/omega

echo "capacitor_small $&cs" > capacitor_values.txt
echo "capacitor_medium $&cm" >> capacitor_values.txt
echo "capacitor_large $&cl" >> capacitor_values.txt
echo "capacitor_huge $&ch" >> capacitor_values.txt
echo "capacitor_ragged $&cr" >> capacitor_values.txt

let cs_pf = cs*1e12
let cm_pf = cm*1e12
let cl_pf = cl*1e12
let ch_pf = ch*1e12
let cr_pf = cr*1e12
print cs_pf cm_pf cl_pf ch_pf cr_pf
.endc

.end
