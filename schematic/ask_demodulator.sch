v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 80 -760 140 -760 {}
N 80 -720 140 -720 {}
N 80 -680 140 -680 {}
N 220 -820 220 -800 {}
N 220 -640 220 -620 {}
N 240 -530 240 -510 {}
N 240 -480 260 -480 {}
N 180 -480 200 -480 {}
N 180 -480 180 -430 {}
N 180 -430 240 -430 {}
N 240 -450 240 -430 {}
N 240 -430 240 -400 {}
N 240 -430 300 -430 {}
N 180 -370 200 -370 {}
N 240 -340 240 -320 {}
N 240 -370 260 -370 {}
N 300 -720 460 -720 {}
N 500 -770 500 -750 {}
N 500 -720 520 -720 {}
N 500 -690 500 -560 {}
N 500 -560 500 -530 {}
N 440 -500 460 -500 {}
N 500 -470 500 -450 {}
N 500 -500 520 -500 {}
N 500 -560 720 -560 {}
N 720 -500 720 -480 {}
N 920 -990 920 -970 {}
N 860 -940 880 -940 {}
N 920 -310 920 -290 {}
N 860 -340 880 -340 {}
N 920 -940 940 -940 {}
N 920 -820 940 -820 {}
N 920 -700 940 -700 {}
N 1140 -730 1160 -730 {}
N 920 -580 940 -580 {}
N 920 -460 940 -460 {}
N 920 -340 940 -340 {}
N 1140 -550 1160 -550 {}
N 920 -910 920 -850 {}
N 920 -790 920 -760 {}
N 920 -760 920 -730 {}
N 920 -760 1140 -760 {}
N 920 -670 920 -640 {}
N 920 -640 920 -610 {}
N 920 -550 920 -520 {}
N 920 -520 920 -490 {}
N 920 -520 1140 -520 {}
N 920 -430 920 -370 {}
N 720 -560 840 -560 {}
N 840 -820 840 -560 {}
N 840 -560 840 -460 {}
N 840 -820 880 -820 {}
N 840 -700 880 -700 {}
N 840 -580 880 -580 {}
N 840 -460 880 -460 {}
N 1140 -700 1140 -680 {}
N 1140 -600 1140 -580 {}
N 1080 -730 1100 -730 {}
N 1080 -550 1100 -550 {}
N 1320 -750 1320 -730 {}
N 1320 -700 1340 -700 {}
N 1320 -550 1320 -530 {}
N 1320 -580 1340 -580 {}
N 920 -640 1260 -640 {}
N 1260 -700 1280 -700 {}
N 1260 -580 1280 -580 {}
N 1260 -700 1260 -580 {}
N 1320 -670 1320 -610 {}
N 1320 -640 1400 -640 {}
C {iopin.sym} 60 -960 0 1 {name=p1 lab=vdd}
C {iopin.sym} 60 -920 0 1 {name=p2 lab=vss}
C {ipin.sym} 80 -760 0 0 {name=p3 lab=ask}
C {ipin.sym} 80 -720 0 0 {name=p4 lab=ref}
C {ipin.sym} 80 -680 0 0 {name=p5 lab=ibias}
C {opin.sym} 1400 -640 0 0 {name=p6 lab=out}
C {comparator.sym} 220 -720 0 0 {name=x1}
C {lab_pin.sym} 220 -820 0 0 {name=p7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 -620 0 0 {name=p8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 220 -480 0 0 {name=MA_DIODE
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
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 220 -370 0 0 {name=MA_FEED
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
C {lab_pin.sym} 240 -530 0 0 {name=p9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 260 -480 0 1 {name=p10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 300 -430 0 1 {name=p11 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 180 -370 0 0 {name=p12 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 240 -320 0 0 {name=p13 sig_type=std_logic lab=vss}
C {lab_pin.sym} 260 -370 0 1 {name=p14 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 480 -720 0 0 {name=MS
L=20
W=0.8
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 480 -500 0 0 {name=MI1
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
C {lab_wire.sym} 380 -720 0 0 {name=p15 sig_type=std_logic lab=cmp}
C {lab_pin.sym} 500 -770 0 0 {name=p16 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 -720 0 1 {name=p17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 -500 0 0 {name=p18 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 500 -450 0 0 {name=p19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 -500 0 1 {name=p20 sig_type=std_logic lab=vss}
C {mim_cap.sym} 720 -530 0 0 {name=C model=cap_mim_m3_1 W=28.705 L=28.705 mult=6 spiceprefix=X}
C {lab_wire.sym} 580 -560 0 0 {name=p21 sig_type=std_logic lab=hold}
C {lab_pin.sym} 720 -480 0 0 {name=p22 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 -940 0 0 {name=MA_SOURCE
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
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 -820 0 0 {name=MA_P1
L=1
W=4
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 -700 0 0 {name=MA_P2
L=1
W=4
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 -580 0 0 {name=MA_N2
L=1
W=2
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 -460 0 0 {name=MA_N1
L=1
W=2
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 -340 0 0 {name=MA_SINK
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1120 -730 0 0 {name=MA_P3
L=20
W=0.42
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1120 -550 0 0 {name=MA_N3
L=20
W=0.42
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
C {lab_pin.sym} 920 -990 0 0 {name=p23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 -940 0 0 {name=p24 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 920 -290 0 0 {name=p25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 -340 0 0 {name=p26 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 940 -940 0 1 {name=p27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 940 -820 0 1 {name=p28 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 940 -700 0 1 {name=p29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1160 -730 0 1 {name=p30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 940 -580 0 1 {name=p31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 940 -460 0 1 {name=p32 sig_type=std_logic lab=vss}
C {lab_pin.sym} 940 -340 0 1 {name=p33 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1160 -550 0 1 {name=p34 sig_type=std_logic lab=vss}
C {lab_wire.sym} 920 -880 0 0 {name=p35 sig_type=std_logic lab=sp}
C {lab_wire.sym} 1040 -760 0 0 {name=p36 sig_type=std_logic lab=xp}
C {lab_wire.sym} 1040 -520 0 0 {name=p37 sig_type=std_logic lab=xn}
C {lab_wire.sym} 920 -400 0 0 {name=p38 sig_type=std_logic lab=sn}
C {lab_pin.sym} 1140 -680 0 0 {name=p39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1140 -600 0 0 {name=p40 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1080 -730 0 0 {name=p41 sig_type=std_logic lab=a}
C {lab_pin.sym} 1080 -550 0 0 {name=p42 sig_type=std_logic lab=a}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 -700 0 0 {name=MB_P
L=0.5
W=1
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1300 -580 0 0 {name=MB_N
L=0.5
W=0.5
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
C {lab_pin.sym} 1320 -750 0 0 {name=p43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1340 -700 0 1 {name=p44 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1320 -530 0 0 {name=p45 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1340 -580 0 1 {name=p46 sig_type=std_logic lab=vss}
C {lab_wire.sym} 1200 -640 0 0 {name=p47 sig_type=std_logic lab=a}
