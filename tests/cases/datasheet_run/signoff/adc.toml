include = "signoff/adc.limits.toml"

[[spec]]
name = "comparator_offset"
figure = "comparator_offset.offset_mv"
min = -25
max = 25
unit = "mV"
samples = 3
corners = ["tt"]
