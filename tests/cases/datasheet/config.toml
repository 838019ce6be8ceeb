[library]
cells = ["bias", "tia_input", "tia_post", "tia_buffer", "offset_loop", "idac", "comparator"]
schematic = "spice/{cell}.sp"

[[cell]]
name = "tia_input"
layout = "build/layout/tia_input.gds"
extracted = "build/extracted/tia_input_merged.spice"

[[cell]]
name = "tia_post"
layout = "build/layout/tia_post.gds"
extracted = "build/extracted/tia_post_merged.spice"

[[cell]]
name = "tia_buffer"
layout = "build/layout/tia_buffer.gds"
extracted = "build/extracted/tia_buffer_merged.spice"

[[cell]]
name = "offset_loop"
layout = "build/layout/offset_loop.gds"
extracted = "build/extracted/offset_loop_merged.spice"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.98
temp = 85
res = "low"
cap = "low"

[[bench]]
name = "model"
command = "true"
cell = "tia_input"

[[bench]]
name = "model_records"
command = "true"
cell = "tia_input"

[[spec]]
name = "transimpedance"
figure = "ac.z_dbohm"
min = 60
unit = "dBohm"

[[spec]]
name = "offset"
figure = "offset.vod_mv"
min = -10
max = 10
unit = "mV"
samples = 30
statistic = "3sigma"

[[spec]]
name = "open_loop_offset"
figure = "offset.open_ua"
max = 2.5
unit = "uA"
samples = 30
statistic = "sigma"
about = "input-referred offset in test mode with the loop open"

[[spec]]
name = "comparator_measures"
figure = "comparator.failed_measures"
max = 0
samples = 2
corners = ["ff_hot"]

[[spec]]
name = "model_bw"
figure = "model.bw_error_pct"
min = 0
max = 10
unit = "%"

[[spec]]
name = "model_record_check"
figure = "model_records.record_check_q"
min = 5.4
max = 6.6
unit = ""

[[spec]]
name = "tester_gain"
figure = "selftest.gain_kohm1"
min = 1.0
unit = "kohm"

[[spec]]
name = "acquisition_powerup"
figure = "acquisition.powerup_us"
max = 50
unit = "us"

[[spec]]
name = "acquisition_test_exit"
figure = "acquisition.test_exit_us"
max = 20
unit = "us"

[[spec]]
name = "power_corners"
figure = "power.p_mw"
max = 27
unit = "mW"
stretch = true

[[spec]]
name = "lim_eye"
figure = "lim_eye.vertical_mv"
min = 300
unit = "mV"

[[spec]]
name = "lim_overload"
figure = "lim_overload.width_ui"
min = 0.6
unit = "UI"

[[spec]]
name = "model_lim_bw"
figure = "model.lim_bw_error_pct"
min = 0
max = 10
unit = "%"
