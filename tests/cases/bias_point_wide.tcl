# Design point of a made-up OTA whose mirror holds one unit more than a row takes
namespace eval miller_ota::point {
    variable bias_mirror {-device pfet_01v8_lvt -w 2 -l 2 -ratio {1 1 10 21}}
    variable tail_units 10
    variable second_units 21
    variable tail_voltage 1.35
}
