comparator psrr, second method by transient

* the servo and load of the psrr bench, with 27 kHz sines on the supply and on the differential
* input whose peak amplitudes (supply_sine and input_sine) the test sets
* tolerances are tight because the supply run moves the output by about a millivolt
.option reltol=1e-6 abstol=1e-16 vntol=1e-10
vsupply vdd 0 sin({vdd} {supply_sine} 27k)
iref vdd ibias {ibias}
vhalf half 0 {vdd/2}
vref ref 0 {vdd/2}
rfilter out filter 1g
cfilter filter 0 1
eservo servo half filter half 1
vdiff ask servo sin(0 {input_sine} 27k)
xdut vdd 0 ask ref ibias out comparator

xms hold out vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=20 W=0.8 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=2 m=2
vhold hold 0 {vdd/2}

.control
set wr_singlescale
set wr_vecnames
tran 0.1u 741u 0 0.1u
wrdata psrr_tran.txt v(out) v(vdd) v(ask)
.endc

.end
