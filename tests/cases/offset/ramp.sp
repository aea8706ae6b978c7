ask demodulator comparator offset by a slow ramp

* ask ramps through ref, both about vdd/2, and the offset is the value of ask - ref at which the
* comparator output falls through vdd/2; the ramp is slow enough that the comparator's lag
* moves the crossing by about 0.01 mV (0.004 mV between 20 ms and 40 ms)
.param span=10m ramp=20m
vsupply vdd 0 {vdd}
iref vdd ibias {ibias}
vmid mid 0 {vdd/2}
vstep ask mid pwl(0 {-span} {ramp} {span})
vref ref 0 {vdd/2}
ehalf half 0 vdd 0 0.5
edifference difference 0 ask ref 1
xdut vdd 0 ask ref ibias out ask_demodulator
cload out 0 50p

.tran 4u {ramp}
.meas tran offset_v find v(difference) when v(xdut.cmp)=v(half) fall=1
.meas tran offset_mv param='1000*offset_v'

.end
