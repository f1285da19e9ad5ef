# Rows of a made-up configuration for tests/test_datasheet.py
kind = "models"
kit = "sky130"

[[spec]]
name = "inl"
figure = "inl.inl_lsb"
max = 1.0
samples = 3
unit = "LSB"
about = "endpoint INL, worst sample"

[[spec]]
name = "settling"
figure = "settle.t_settle_us"
max = 1.5
unit = "us"
about = "half-scale step to 0.5 LSB"

[[spec]]
name = "power"
figure = "func.p_mw"
max = 2.6
corners = ["tt"]
unit = "mW"
about = "supply power at typical"

[[spec]]
name = "sfdr"
figure = "model.sfdr_db"
min = 60
samples = 3
unit = "dB"
about = "SFDR on the model"

[[spec]]
name = "sfdr_stretch"
figure = "model.sfdr_db"
min = 66
samples = 3
stretch = true
unit = "dB"
about = "stretch: SFDR on the model"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "slow_cold"
process = "ss"
vdd = 1.7
temp = -40

[[corner]]
name = "fast_hot"
process = "ff"
vdd = 1.9
temp = 85
