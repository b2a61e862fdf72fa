# broken TOML for the amplifier sizer tests
[common]
window = "targets.toml"
bias_current = 2.0e-6
[amp_planned
corner = "ss"
