# deliberately broken TOML for the sizer tests
[window]
alpha = 0.55
offset = = 0.38
