# Pair table for the centroid check's tests

[pairs]
max_offset_um = 0.1

[[pairs.pair]]
name = "first"
a = {name = "NA", kind = "nfet", gate = "GA", terminals = ["S", "DA"]}
b = {name = "NB", kind = "nfet", gate = "GB", terminals = ["S", "DB"]}

[[pairs.pair]]
name = "second"
a = {name = "PA", kind = "pfet", gate = "GA", terminals = ["S", "*"]}
b = {name = "PB", kind = "pfet", gate = "GB", terminals = ["S", "GB"]}
