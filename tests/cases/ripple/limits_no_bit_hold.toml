[[spec]]
name = "supply_current"
figure = "tran.supply_current_ua"
max = 5
unit = "uA"
