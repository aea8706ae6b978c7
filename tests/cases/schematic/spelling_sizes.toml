[M1]
part = "comparator"
kind = "nfet"
finger_width = 5.05
length = 8.0
fingers = 4

[m2]
part = "comparator"
kind = "nfet"
finger_width = 5.05
length = 8
unit = "M1"
units = 10

[ms]
part = "ask_demodulator"
kind = "pfet"
finger_width = 0.8
length = 20.0
fingers = 2

[mb_p]
part = "ask_demodulator"
kind = "pfet"
finger_width = 1.0
length = 0.5
fingers = 1

[c]
part = "ask_demodulator"
kind = "cap_mim_m3_1"
unit_width = 28.705
unit_length = 28.705
units = 6
