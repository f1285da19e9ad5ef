# A made-up configuration with rows of the kinds that a datasheet may meet, for tests/test_datasheet.py
include = "tests/cases/datasheet_limits.toml"

[[cell]]
name = "cenrad_core"
layout = "build/layout/cenrad_core.gds"
parasitics = "c"

[[bench]]
name = "logic"
command = "python3 rtl/tb/run.py"
no_corners = "RTL"

[[bench]]
name = "flow"
command = "flow/run_flow.sh"
no_corners = "the flow times its own corners"

[[bench]]
name = "model"
command = "python3 -m cenrad.model bench"
cell = ["cenrad_core"]

[[bench]]
name = "agree"
command = "python3 -m cenrad.model agree"
cell = ["cenrad_core"]

[[bench]]
name = "sine"
deck = "benches/sine.sp"

[[bench]]
name = "glitch"
command = "python3 -m cenrad.glitch"
cell = ["cenrad_core"]

[[spec]]
name = "codes_sfdr"
figure = "logic.codes_sfdr_db"
min = 78
corners = ["tt"]
reason = "RTL simulation has no process corner"
unit = "dB"
about = "SFDR of the logic's own codes, worst word"

[[spec]]
name = "flow_slew"
figure = "flow.slew_violations"
max = 0
corners = ["tt"]
reason = "the flow times its own corners"
unit = "count"
about = "slew violations of the routed logic"

[[spec]]
name = "flow_capacitance"
figure = "flow.capacitance_violations"
max = 0
corners = ["tt"]
reason = "the flow times its own corners"
unit = "count"
about = "capacitance violations of the routed logic"

[[spec]]
name = "model_sfdr_total"
figure = "model.sfdr_db"
min = 72
samples = 3
unit = "dB"
about = "SFDR of the model, worst sample"

[[spec]]
name = "model_sfdr_corners"
figure = "model.sfdr_db"
min = 72
unit = "dB"
about = "SFDR of the model, nominal at every corner"

[[spec]]
name = "agree_samples"
figure = "agree.err_line_lsb"
max = 0.05
samples = 3
unit = "LSB"
about = "model against transistors, line-referred, worst sample"

[[spec]]
name = "sine_period"
figure = "sine.sfdr_period_error_db"
stretch = true
corners = ["tt"]
reason = "the sine runs at typical alone"
unit = "dB"
about = "SFDR of the period-averaged error, printed"

[[spec]]
name = "glitch_rms"
figure = "glitch.glitch_rms_lsb"
max = 0.2
unit = "LSB"
about = "rms of the period-averaged error"
