spec = 1000
