comparator offset testbench

* a servo through a 1 GOhm and 1 F filter drives inp until out sits near vdd/2, so that one
* operating point finds the trip point in place of a dc sweep, which takes over a minute on the
* rc-extracted comparator
* klu is several times faster than sparse 1.3 on the extracted netlist
.option klu
vsupply vdd 0 {vdd}
iref vdd ibias {ibias}
vhalf half 0 {vdd/2}
vref ref 0 {vdd/2}
rfilter out filter 1g
cfilter filter 0 1
eservo ask half filter half 1
xdut vdd 0 ask ref ibias out comparator

.control
op
let offset_mv = 1000*(v(ask) - v(ref))
print offset_mv
.endc

.end
