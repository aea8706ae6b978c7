v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 160 -680 780 -680 {}
N 380 -680 380 -630 {}
N 580 -680 580 -630 {}
N 780 -680 780 -630 {}
N 160 -260 780 -260 {}
N 240 -300 240 -260 {}
N 480 -300 480 -260 {}
N 780 -300 780 -260 {}
N 360 -600 380 -600 {}
N 580 -600 600 -600 {}
N 780 -600 800 -600 {}
N 380 -450 400 -450 {}
N 560 -450 580 -450 {}
N 220 -330 240 -330 {}
N 480 -330 500 -330 {}
N 780 -330 800 -330 {}
N 420 -600 540 -600 {}
N 480 -600 480 -530 {}
N 380 -530 480 -530 {}
N 380 -570 380 -480 {}
N 580 -570 580 -480 {}
N 300 -450 340 -450 {}
N 620 -450 660 -450 {}
N 380 -420 380 -390 {}
N 580 -420 580 -390 {}
N 380 -390 580 -390 {}
N 480 -390 480 -360 {}
N 180 -390 240 -390 {}
N 240 -390 240 -360 {}
N 240 -390 320 -390 {}
N 320 -390 320 -330 {}
N 280 -330 440 -330 {}
N 720 -330 740 -330 {}
N 580 -520 700 -520 {}
N 700 -600 700 -520 {}
N 700 -600 740 -600 {}
N 780 -570 780 -360 {}
N 780 -470 840 -470 {}
C {iopin.sym} 160 -680 0 1 {name=p1 lab=vdd}
C {iopin.sym} 160 -260 0 1 {name=p2 lab=vss}
C {ipin.sym} 300 -450 0 0 {name=p3 lab=inp}
C {ipin.sym} 660 -450 0 1 {name=p4 lab=inn}
C {ipin.sym} 180 -390 0 0 {name=p5 lab=ibias}
C {opin.sym} 840 -470 0 0 {name=p6 lab=out}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 -600 0 1 {name=M3
L=8
W=4.75
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 560 -600 0 0 {name=M4
L=8
W=4.75
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 760 -600 0 0 {name=M5
L=2
W=4.05
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 360 -450 0 0 {name=M1
L=4
W=10
nf=1
mult=24
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 -450 0 1 {name=M2
L=4
W=10
nf=1
mult=24
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 260 -330 0 1 {name=M6
L=8
W=5.05
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 460 -330 0 0 {name=M7
L=8
W=5.05
nf=1
mult=20
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 760 -330 0 0 {name=M8
L=8
W=5.05
nf=1
mult=40
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 360 -600 0 0 {name=p7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 -600 0 1 {name=p8 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 800 -600 0 1 {name=p9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 -450 0 1 {name=p10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 560 -450 0 0 {name=p11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 -330 0 0 {name=p12 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 -330 0 1 {name=p13 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 -330 0 1 {name=p14 sig_type=std_logic lab=vss}
C {lab_wire.sym} 380 -530 3 0 {name=p15 sig_type=std_logic lab=d1}
C {lab_wire.sym} 580 -520 3 0 {name=p16 sig_type=std_logic lab=x}
C {lab_wire.sym} 430 -390 0 0 {name=p17 sig_type=std_logic lab=tail}
C {lab_pin.sym} 720 -330 0 0 {name=p18 sig_type=std_logic lab=ibias}
