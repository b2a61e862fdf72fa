[levels]
vcm = 0.30
vr = "fifty"
alpha = 0.10
string_current = 1.0e-6
string_w = 0.69
