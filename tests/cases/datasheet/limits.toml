kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.08
temp = -10
res = "wcs"
cap = "wcs"

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.32
temp = 105
res = "bcs"
cap = "bcs"

[[spec]]
name = "code_error"
figure = "convert.code_error_lsb"
max = 2
unit = "LSB"
about = "code error after endpoint offset and gain removal"

[[spec]]
name = "offset"
figure = "offset.vos_mv"
min = -10
max = 10
unit = "mV"
about = "converter input-referred offset, mean plus and minus 3 sigma"

[[spec]]
name = "power"
figure = "power.total_uw"
max = 50
unit = "uW"
about = "supply, bias and reference power"

[[spec]]
name = "sndr"
figure = "model.sndr_db"
min = 50
unit = "dB"
about = "-0.5 dBFS coherent sine through the model"

[[spec]]
name = "sndr_stretch"
figure = "model.sndr_db"
min = 53
unit = "dB"
stretch = true
