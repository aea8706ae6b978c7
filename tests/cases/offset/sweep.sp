ask demodulator comparator offset by a dc sweep

* ask is stepped about ref, both at vdd/2, and the offset is the step at which the comparator
* output crosses vdd/2; the output falls as ask rises
vsupply vdd 0 {vdd}
iref vdd ibias {ibias}
vmid mid 0 {vdd/2}
vstep ask mid 0
vref ref 0 {vdd/2}
ehalf half 0 vdd 0 0.5
xdut vdd 0 ask ref ibias out ask_demodulator
cload out 0 50p

.control
dc vstep -0.02 0.02 0.0001
meas dc offset_v when v(xdut.cmp)=v(half) cross=1
let offset_mv = 1000*offset_v
print offset_mv
.endc

.end
