ask demodulator comparator offset testbench

* a servo through a 1 GOhm and 1 F filter drives ask until the comparator output sits near
* vdd/2, so that one operating point finds the trip point; a dc sweep of the extracted cell
* needs gmin stepping at most points, because inverter A's feedback holds it bistable
* klu is several times faster than sparse 1.3 on the extracted netlist
.option klu
vsupply vdd 0 {vdd}
iref vdd ibias {ibias}
vhalf half 0 {vdd/2}
vref ref 0 {vdd/2}
rfilter xdut.cmp filter 1g
cfilter filter 0 1
eservo ask half filter half 1
xdut vdd 0 ask ref ibias out ask_demodulator
cload out 0 50p

* the trip point as the starting guess, without which the operating point leans on source stepping
.nodeset v(ask)={vdd/2} v(xdut.cmp)={vdd/2}

.control
op
let offset_mv = 1000*(v(ask) - v(ref))
print offset_mv
.endc

.end
