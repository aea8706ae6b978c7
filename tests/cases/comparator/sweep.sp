comparator offset by a dc sweep

* inp is stepped about ref, both at vdd/2, and the offset is the step at which out falls
* through vdd/2
* one step of 0.1 mV moves out by volts at a gain of about 80 dB, so the crossing of the coarse
* sweep is found again in steps of 1 uV
vsupply vdd 0 {vdd}
iref vdd ibias {ibias}
vmid mid 0 {vdd/2}
vstep ask mid 0
vref ref 0 {vdd/2}
ehalf half 0 vdd 0 0.5
xdut vdd 0 ask ref ibias out comparator

.control
dc vstep -0.02 0.02 0.0001
meas dc coarse_v when v(out)=v(half) cross=1
let low = coarse_v - 0.0002
let high = coarse_v + 0.0002
dc vstep $&low $&high 1u
meas dc offset_v when v(out)=v(half) cross=1
let offset_mv = 1000*offset_v
print offset_mv
.endc

.end
