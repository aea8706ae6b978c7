v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -80 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 0 -80 0 {}
L 4 -100 40 -80 40 {}
L 4 80 0 100 0 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
B 5 -102.5 -42.5 -97.5 -37.5 {name=ask dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=ref dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=ibias dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=out dir=out}
T {@symname} -60 -20 0 0 0.25 0.25 {}
T {@name} 85 -100 0 0 0.25 0.25 {}
T {ask} -75 -48 0 0 0.18 0.18 {}
T {ref} -75 -8 0 0 0.18 0.18 {}
T {ibias} -75 32 0 0 0.18 0.18 {}
T {out} 75 -8 0 1 0.18 0.18 {}
T {vdd} 5 -98 0 0 0.18 0.18 {}
T {vss} 5 82 0 0 0.18 0.18 {}
