# Design point of a made-up OTA without the drain voltage of M5
namespace eval miller_ota::point {
    variable bias_mirror {-device pfet_01v8_lvt -w 2 -l 2 -ratio {1 1 9 18}}
    variable tail_units 9
    variable second_units 18
}
