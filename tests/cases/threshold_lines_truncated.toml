# Shared threshold lines of two corners, a known case for the tests

[tt]
process              = "tt"
vdd                  = 1.8
temp                 = 27
line_difference_v    = 0.01147459
target_e             = 400
charge_gain_uv_per_e = 51.0973
line_gain            = 1.78125

[ff_hot]
process              = "ff"
vdd                  = 1.9
temp                 = 70
