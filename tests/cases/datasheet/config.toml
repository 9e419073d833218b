include = "limits.toml"
[[bench]]
name = "ota_dc"
deck = "benches/ota_dc.sp"
[[spec]]
name = "ota_current"
figure = "ota_dc.iq_ua"
max = 60.0
unit = "uA"
