# Design point of a made-up OTA whose mirror fills a row exactly
namespace eval miller_ota::point {
    variable bias_mirror {-device pfet_01v8_lvt -w 2 -l 2 -ratio {1 1 10 20}}
    variable tail_units 10
    variable second_units 20
    variable tail_voltage 1.35
}
