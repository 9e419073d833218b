kind = "models"
[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27
[[corner]]
name = "slow_cold"
process = "ss"
vdd = 3.0
temp = -40
[[spec]]
name = "span"
figure = "channel.span_v"
min = 0.90
max = 1.10
unit = "V"
about = "span row"
[[spec]]
name = "offset_cal"
figure = "channel.offset_mv"
min = -25.0
max = 25.0
unit = "mV"
[[spec]]
name = "offset_pretrim"
figure = "channel.offset_pretrim_mv"
stretch = true
unit = "mV"
[[spec]]
name = "pm_integrating"
figure = "ota_loop.pm_int_deg"
min = 60.0
unit = "deg"
about = "OTA loop phase margin while integrating"
