# Written for tests/test_readout.py: a readout target file whose crossing is
# text and whose devices miss the load group.
[readout]
corner         = "ss"
bias_current   = 2.0e-6
tail_current   = 4.0e-6
output_current = 15.0e-6
crossing       = "five"
zero_factor    = 2.5
alpha          = 0.10
out_level      = 0.90
gain_level     = 1.40
load           = 1.0e-12
resistor_w     = 0.69

[readout.devices]
pbias  = { type = "pfet", l = 4.0, nf = 4, w = 4.0 }
nbias  = { type = "nfet", l = 4.0, nf = 2, w = 4.0 }
pdiode = { type = "pfet", l = 2.0, nf = 4, w = 16.0 }
pair   = { type = "pfet", l = 2.0, nf = 4, w = 16.0 }
driver = { type = "nfet", l = 1.0, nf = 2 }
