v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 0 {}
L 4 -60 60 60 0 {}
L 4 -60 -60 -60 60 {}
L 4 0 -80 0 -30 {}
L 4 0 30 0 80 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 0 -60 0 {}
L 4 -80 40 -60 40 {}
L 4 60 0 80 0 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
B 5 -82.5 -42.5 -77.5 -37.5 {name=inp dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=inn dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=ibias dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=out dir=out}
T {@symname} -5 62 0 1 0.25 0.25 {}
T {@name} 10 -50 0 0 0.25 0.25 {}
T {+} -55 -52 0 0 0.3 0.3 {}
T {-} -55 -12 0 0 0.3 0.3 {}
T {ibias} -55 32 0 0 0.18 0.18 {}
T {vdd} 5 -78 0 0 0.18 0.18 {}
T {vss} 5 62 0 0 0.18 0.18 {}
