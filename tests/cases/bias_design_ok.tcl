# Levels of a made-up OTA for the bench devices of ota_bias
namespace eval miller_ota {
    variable vdd 1.8
    variable vcm 0.35
}
