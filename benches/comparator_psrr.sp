comparator psrr testbench

* the servo of the offset bench holds out near vdd/2 and is open at every test frequency
* ref, the servo's reference and ibias do not move with the vdd source, so the supply's ac
* reaches out through the cell alone
.option klu
vsupply vdd 0 {vdd} ac 0
iref vdd ibias {ibias}
vhalf half 0 {vdd/2}
vref ref 0 {vdd/2}
rfilter out filter 1g
cfilter filter 0 1
eservo servo half filter half 1
vdiff ask servo 0 ac 0
xdut vdd 0 ask ref ibias out comparator

* switch M of the demodulator, its drain held at vdd/2 in place of the hold node
xms hold out vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=20 W=0.8 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=2 m=2
vhold hold 0 {vdd/2}

.control
op
let trip_v = v(out)
print trip_v

* differential gain, then the gain from the supply, each at 27 kHz and 1 MHz
* ngspice's lin 2 gives the start frequency alone, so each run takes three points, 27 kHz,
* 1 MHz and 1.973 MHz, and the last is not used
alter vdiff acmag = 1
ac lin 3 27k 1973k
alter vdiff acmag = 0
alter vsupply acmag = 1
ac lin 3 27k 1973k
let gain_db = db(ac1.v(out))
let supply_gain_db = db(ac2.v(out))
let gain_27k_db = gain_db[0]
let gain_1meg_db = gain_db[1]
let supply_gain_27k_db = supply_gain_db[0]
let supply_gain_1meg_db = supply_gain_db[1]
let psrr_27k_db = gain_27k_db - supply_gain_27k_db
let psrr_1meg_db = gain_1meg_db - supply_gain_1meg_db
print gain_27k_db supply_gain_27k_db gain_1meg_db supply_gain_1meg_db
print psrr_27k_db psrr_1meg_db
.endc

.end
