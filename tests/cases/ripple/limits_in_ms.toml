[[spec]]
name = "bit_hold"
figure = "tran.hold_us"
min = 1
unit = "ms"
