ask demodulator comparator psrr testbench

* a servo through a filter with a time constant of 1e9 s moves ask so that the comparator
* output sits at vdd/2, and is open at every test frequency; its references are sources of
* their own, so the supply's ac reaches the comparator through the cell alone
* klu is several times faster than sparse 1.3 on the extracted netlist
.option klu
vsupply vdd 0 {vdd} ac 0
iref vdd ibias {ibias}
vhalf half 0 {vdd/2}
vref ref 0 {vdd/2}
rfilter xdut.cmp filter 1g
cfilter filter 0 1
eservo servo half filter half 1
vdiff ask servo 0 ac 0
xdut vdd 0 ask ref ibias out ask_demodulator
cload out 0 50p

* the trip point as the starting guess, without which the operating point leans on source stepping
.nodeset v(ask)={vdd/2} v(xdut.cmp)={vdd/2}

.control
op
let trip_v = v(xdut.cmp)
let servo_mv = 1000*(v(ask) - v(half))
print trip_v servo_mv

* differential gain, then the gain from the supply, each at 27 kHz and at 1 MHz
alter vdiff acmag = 1
ac lin 1 27k 27k
ac lin 1 1meg 1meg
alter vdiff acmag = 0
alter vsupply acmag = 1
ac lin 1 27k 27k
ac lin 1 1meg 1meg
let gain_27k_db = db(ac1.v(xdut.cmp))
let gain_1meg_db = db(ac2.v(xdut.cmp))
let supply_gain_27k_db = db(ac3.v(xdut.cmp))
let supply_gain_1meg_db = db(ac4.v(xdut.cmp))
let psrr_27k_db = gain_27k_db - supply_gain_27k_db
let psrr_1meg_db = gain_1meg_db - supply_gain_1meg_db
print gain_27k_db supply_gain_27k_db gain_1meg_db supply_gain_1meg_db
print psrr_27k_db psrr_1meg_db
.endc

.end
