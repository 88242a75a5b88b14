generator = "shard grid"
[[run]]
stage = "extend"
[flavour.R]
slews = [5.0, "ten"]
