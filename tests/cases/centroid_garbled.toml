# Pair table with a pair that names no devices

[pairs]
max_offset_um = 0.1

[[pairs.pair]]
name = "first"
a = {name = "NA", kind = "nfet", gate = "GA"}
