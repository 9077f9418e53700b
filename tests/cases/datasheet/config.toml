include = "tests/cases/datasheet/limits.toml"

[[spec]]
name = "offset"
figure = "ref.offset_mv"
min = -1
max = 1
unit = "mV"
about = "schematic bench"

[[spec]]
name = "offset_stretch"
figure = "ref.offset_mv"
max = 0.1
unit = "mV"
stretch = true
about = "stretch goal for the offset"
