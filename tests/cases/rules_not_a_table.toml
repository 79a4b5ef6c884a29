rule = 5
