kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "slow"
process = "ss"
vdd = 1.14
temp = -20
res = "wcs"
cap = "wcs"
hbt = "wcs"

[[corner]]
name = "fast"
process = "ff"
vdd = 1.26
temp = 85
res = "bcs"
cap = "bcs"
hbt = "bcs"

[[spec]]
name = "gain_corners"
figure = "gain.gain_db"
min = 8
unit = "dB"

[[spec]]
name = "gain_typical"
figure = "gain.gain_db"
min = 10
unit = "dB"
corners = ["tt"]
reason = "binds at the typical corner only"

[[spec]]
name = "iip2_trimmed"
figure = "trim.iip2_trimmed_dbm"
min = 50
unit = "dBm"
samples = 2
corners = ["tt", "slow", "fast"]

[[spec]]
name = "iip3"
figure = "twotone.iip3_dbm"
min = -10
unit = "dBm"

[[spec]]
name = "trim_step"
figure = "trimspan.step_max_pct"
max = 0.04
unit = "%"

[[spec]]
name = "model_gain"
figure = "model.gain_err_db"
max = 0.5
unit = "dB"

[[spec]]
name = "logic_bench"
figure = "logic.failures"
max = 0
corners = ["tt"]
reason = "no analog corner bears on it"

[[spec]]
name = "iip2_held"
figure = "trimheld.iip2_dbm"
min = 45
unit = "dBm"
stretch = true
samples = 2
corners = ["slow", "fast"]

[[spec]]
name = "nf_dsb"
figure = "noise.nf_dsb_db"
max = 12
unit = "dB"
stretch = true
