[[spec]
name = "bit_hold"
min = 1000
unit = "us"
