[[spec]]
name = "bit_hold"
figure = "tran.hold_us"
max = 1000
unit = "us"
