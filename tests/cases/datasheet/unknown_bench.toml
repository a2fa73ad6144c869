include = "tests/cases/datasheet/limits.toml"

[[spec]]
name = "device_margin"
figure = "mystery.margin_mv"
min = 50
unit = "mV"
about = "smallest vds - vdsat of the OTA and bias devices"

[[spec]]
name = "endpoint_gain"
figure = "convert.endpoint_gain"
max = 1.0
about = "codes per ideal code between the end levels"
