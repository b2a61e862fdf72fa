# deliberately broken TOML for the pass-cell sizer tests
[rule]
corner = "ss"
vr = = 0.05
