include = "signoff/miller_ota.toml"

[[bench]]
name = "ac_void"
deck = "tests/cases/ota_ac_void.sp"
