include = "tests/cases/datasheet/limits.toml"

[library]
cells = ["amp", "comp"]
schematic = "tests/cases/datasheet/{cell}.spice"

[[cell]]
name = "amp"
extracted = "build/layout/amp.spice"

[[bench]]
name = "amp_ol"
command = "python3 benches/amp_ol.py"
cell = ["amp", "comp"]

[[bench]]
name = "comp_tran"
command = "python3 benches/comp_tran.py"
cell = "comp"

[[bench]]
name = "top"
deck = "tests/cases/datasheet/top.sp"

[[bench]]
name = "sinc3"
command = "python3 tb/sinc3.py bench"
no_corners = "logic is simulated at one corner"
