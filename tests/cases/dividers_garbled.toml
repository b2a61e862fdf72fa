[planned]
width = 0.69
units_signal = 9
units_common = [11
