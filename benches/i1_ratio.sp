weak discharge mirror current ratio testbench

* ibias flows into the comparator's bias diode m6, whose gate drives I1 at its own size and a
* copy cut to the finger width of the weak_discharge_mirror fault; each drain is held at vdd/2,
* and so are the comparator's inputs
vsupply vdd 0 {vdd}
iref vdd ibias {ibias}
vmid mid 0 {vdd/2}
xcmp vdd 0 mid mid ibias out comparator

* I1 as drawn
XMI1 hold ibias 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=8 W=5.05 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=2 m=2
vhold hold 0 {vdd/2}

* I1 of the fault
XMWEAK weak ibias 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=8 W=0.505 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=2 m=2
vweak weak 0 {vdd/2}

.control
op

* each drain sinks its current out of the source's positive node, so both are negated
let i1_ua = -1e6*i(vhold)
let weak_ua = -1e6*i(vweak)
let i1_ratio = weak_ua/i1_ua
print i1_ratio i1_ua weak_ua
.endc

.end
