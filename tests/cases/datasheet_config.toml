# A made-up whole-circuit configuration for tests/test_datasheet.py
include = "tests/cases/datasheet_limits.toml"

[[cell]]
name = "cenrad_core"
layout = "build/layout/cenrad_core.gds"
parasitics = "c"

[[bench]]
name = "inl"
deck = "benches/inl.sp"

[[bench]]
name = "settle"
deck = "benches/settle.sp"

[[bench]]
name = "func"
deck = "benches/func.sp"

[[spec]]
name = "startup_vg"
figure = "startup.vg_20ms_uv"
min = -200
max = 200
unit = "uV"
about = "vgp - vgn after power-up"
