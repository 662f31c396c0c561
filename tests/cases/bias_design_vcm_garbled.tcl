# Levels of a made-up OTA with a common-mode level that is no number
namespace eval miller_ota {
    variable vdd 1.8
    variable vcm 0.35V
}
