v {xschem version=3.4.7 file_version=1.2
}
G {}
K {type=capacitor
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L m=@mult"
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L mult=@mult m=@mult"
template="name=C1 model=cap_mim_m3_1 W=1 L=1 mult=1 spiceprefix=X"
}
V {}
S {}
E {}
L 4 0 -30 0 -5 {}
L 4 0 5 0 30 {}
L 4 -12.5 -5 12.5 -5 {}
L 4 -12.5 5 12.5 5 {}
B 5 -2.5 -32.5 2.5 -27.5 {name=c0 dir=inout}
B 5 -2.5 27.5 2.5 32.5 {name=c1 dir=inout}
T {@name} 15 -28.75 0 0 0.2 0.2 {}
T {@model} 15 -11.25 0 0 0.2 0.2 {}
T {@W / @L, mult=@mult} 15 6.25 0 0 0.2 0.2 {layer=13}
