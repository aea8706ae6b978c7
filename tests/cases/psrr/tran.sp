ask demodulator comparator psrr, second method by transient

* the servo of the psrr bench holds the comparator output at vdd/2 and is open at 27 kHz;
* supply_sine and input_sine are the peak amplitudes of the 27 kHz sines on the supply and
* on the differential input, and the test sets them in its header
* tolerances are tight because the supply run moves the output by about a millivolt
.option reltol=1e-6 abstol=1e-16 vntol=1e-10
vsupply vdd 0 sin({vdd} {supply_sine} 27k)
iref vdd ibias {ibias}
vhalf half 0 {vdd/2}
vref ref 0 {vdd/2}
rfilter xdut.cmp filter 1g
cfilter filter 0 1
eservo servo half filter half 1
vdiff ask servo sin(0 {input_sine} 27k)
xdut vdd 0 ask ref ibias out ask_demodulator
cload out 0 50p

.control
set wr_singlescale
set wr_vecnames
tran 0.1u 741u 0 0.1u
wrdata psrr_tran.txt v(xdut.cmp) v(vdd) v(ask)
.endc

.end
