* spellings that SPICE reads alike: case, spaces around equals signs, continuations,
* comments between them and inline comments

.SUBCKT COMPARATOR VDD VSS INP INN IBIAS OUT
XM1 OUT INP VSS VSS SKY130_FD_PR__NFET_G5V0D10V5
+ W = 5.05 L= 8 ; ngspice reads this as a comment too
* a comment between two continuations
+ NF =1 M=4 MULT = 4
Xm2 out inn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5.05 l=8.0 ad='int((nf+1)/2) * W/nf * 0.29'
+ m=4e1 mult=40 $ ten units of m1's four fingers
.ENDS COMPARATOR

.subckt ask_demodulator vdd vss ask ref ibias out
x1 vdd vss ask ref ibias cmp Comparator
XC hold vss sky130_fd_pr__cap_mim_m3_1 W=28.705 L=28.705 MULT=6 m=6
XMS hold cmp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=20 W=0.8 nf=1 mult=2 m=2
xmb_p out hold vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L = 0.5 W = 1 m = 1
.ends
