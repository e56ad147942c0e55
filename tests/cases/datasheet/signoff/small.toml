include = "signoff/small.limits.toml"

[[spec]]
name = "dac_step"
figure = "slicer.dac_step_mv"
max = 3.0
unit = "mV"
about = "mean DAC step"
