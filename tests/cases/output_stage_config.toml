include = "signoff/kayak_hold.limits.toml"

[library]
cells = ["kh_sampler", "kh_ota", "kh_bias"]
schematic = "circuits/{cell}.spice"

[[cell]]
name = "kh_zone"
schematic = ["circuits/kh_zone.spice", "circuits/kh_ctat.spice", "circuits/kh_detector.spice"]

[[bench]]
name = "criteria"
deck = "benches/criteria.sp"
