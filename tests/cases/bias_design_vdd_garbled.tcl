# Levels of a made-up OTA with a supply written with a decimal comma
namespace eval miller_ota {
    variable vdd 1,8
    variable vcm 0.35
}
