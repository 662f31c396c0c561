include = "signoff/miller_ota.toml"

[[bench]]
name = "psrr_open"
deck = "tests/cases/ota_psrr_open.sp"
