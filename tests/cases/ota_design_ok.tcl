# Levels and load of a made-up OTA for its bench values
namespace eval miller_ota {
    variable vdd 1.8
    variable vcm 0.35
    variable cl 2e-12
}
