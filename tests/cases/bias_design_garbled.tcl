# Levels of a made-up OTA, cut off after the supply
namespace eval miller_ota {
    variable vdd 1.8
    variable vcm [expr {0.35
