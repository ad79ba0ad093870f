set a 2
