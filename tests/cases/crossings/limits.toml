# Limits with round numbers for the crossings tests
kind = "models"
kit = "ihp-sg13g2"

[[spec]]
name = "gain"
figure = "ac.gain_vv"
min = 0.7

[[spec]]
name = "thd"
figure = "thd.thd_pct"
max = 2.0

[[spec]]
name = "function"
figure = "prbs.eye_mv"
min = 100

[[spec]]
name = "function_tt"
figure = "prbs.eye_mv"
min = 150
corners = ["tt"]

[[spec]]
name = "data_common_mode"
figure = "bias_loop.vcm_v"
min = 0.70
max = 0.80

[[spec]]
name = "offset"
figure = "offset.offset_mv"
min = -15
max = 15
