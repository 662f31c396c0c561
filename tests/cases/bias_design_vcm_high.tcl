# Levels of a made-up OTA with the common-mode level at the supply
namespace eval miller_ota {
    variable vdd 1.8
    variable vcm 1.8
}
