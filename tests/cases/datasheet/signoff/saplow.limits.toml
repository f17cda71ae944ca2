kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 3.0
temp = 85

[[spec]]
name = "noise_ratio"
figure = "track_noise.noise_ratio"
max = 0.7
about = "Noise ratio, schematic"

[[spec]]
name = "noise_ratio_stretch"
figure = "track_noise.noise_ratio"
max = 0.55
stretch = true
about = "Stretch: noise ratio"

[[spec]]
name = "ota_gain_mc"
figure = "ota_ac.gain_db"
min = 70
unit = "dB"
samples = 2
about = "OTA gain under mismatch"

[[spec]]
name = "settling"
figure = "settle.t_settle_ns"
max = 10
unit = "ns"
about = "Settling"

[[spec]]
name = "model_agreement"
figure = "model.noise_ratio_err_pct"
max = 10
unit = "%"
about = "Model against transistors"

[[spec]]
name = "logic_bench"
figure = "logic.failures"
max = 0
corners = ["tt"]
about = "Logic bench failures"
