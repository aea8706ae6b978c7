ask demodulator supply ripple testbench, bits 1 0 1

* the tran bench with 50 mVpp of 1 MHz square ripple, 5 ns edges, about vdd; ask and ref keep
* their own sources, so the ripple reaches the cell through its supply alone
* the carrier is gated by a ramp of 1 us at each bit edge, which also gives the solver its
* breakpoints; the gate is shut at t = 0, so the operating point is that of a 0 at any phase
* the post script reads the bit time and count from bits.txt and the pattern from v(gate)
.param vthr=0.015
.param bit=1464u
.param bits=3
.param carrier=27k
.param amplitude=0.03
.param phase=0
.csparam bit=bit
.csparam bits=bits
.param ripple=0.05
.param ripple_period=1u
.param edge=5n

vsupply vdd 0 pulse({vdd-ripple/2} {vdd+ripple/2} 0 {edge} {edge} {ripple_period/2-edge} {ripple_period})
iref vdd ibias {ibias}
vgate gate 0 pwl(0 0 1u 1 {bit} 1 {bit+1u} 0 {2*bit} 0 {2*bit+1u} 1)
bask ask 0 v = {vdd/2} + {amplitude}*sin(2*pi*{carrier}*time + {phase})*v(gate)
vref ref 0 {vdd/2 + vthr}
xdut vdd 0 ask ref ibias out ask_demodulator
cload out 0 50p

.control
set wr_singlescale
set wr_vecnames
let stop = bits*bit
tran 0.5u $&stop 0 0.5u
wrdata ripple.txt v(out) v(vdd) v(gate) v(xdut.hold)
set numdgt=12
print bit bits > bits.txt
.endc

.end
