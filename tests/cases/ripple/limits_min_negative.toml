[[spec]]
name = "bit_hold"
figure = "tran.hold_us"
min = -1000
unit = "us"
