include = "limits.toml"
name = "chip"

[library]
cells = ["amplifier", "array"]
schematic = "spice/{cell}.sp"

[[cell]]
name = "array"
layout = "build/array.gds"

[[bench]]
name = "amp"
deck = "benches/amp.sp"

[[bench]]
name = "trim"
command = "python3 benches/trim.py"
cell = ["amplifier", "array"]

[[bench]]
name = "model"
command = "python3 benches/model.py"
cell = ["amplifier"]

[[spec]]
name = "clean"
figure = "amp.gain_db"
min = 76
unit = "dB"
about = "open-loop gain | at 1 kHz"
