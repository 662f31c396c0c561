include = "signoff/miller_ota.toml"

[[bench]]
name = "offset_gm"
deck = "tests/cases/ota_offset_gm.sp"
