[[spec]]
name = "bit_hold"
figure = "tran.hold_us"
min = 0.5
unit = "us"
