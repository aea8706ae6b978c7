[[spec]]
name = "bit_hold"
figure = "tran.hold_us"
min = nan
unit = "us"
