# Datasheet case: three corners and the specification's kinds of row.

kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.3
temp = 27

[[corner]]
name = "slow"
process = "ss"
vdd = 1.2
temp = 0

[[corner]]
name = "fast"
process = "ff"
vdd = 1.5
temp = 70

[[spec]]
name = "fc_untrimmed"
figure = "ac.fc_hz"
min = 190
max = 320
unit = "Hz"
about = "cutoff at code 011"

[[spec]]
name = "passband_gain"
figure = "ac.gain_10hz_db"
min = -1
max = 1
unit = "dB"
about = "gain at 10 Hz"

[[spec]]
name = "noise"
figure = "trim.noise_uvrms"
max = 70
unit = "uV rms"
about = "input-referred noise"

[[spec]]
name = "noise_stretch"
figure = "trim.noise_uvrms"
max = 40
unit = "uV rms"
stretch = true
about = "input-referred noise"

[[spec]]
name = "passband_gain_mismatch"
figure = "trim.gain_10hz_db"
min = -1
max = 1
unit = "dB"
samples = 4
corners = ["slow"]
reason = "mismatch at slow"
about = "gain at 10 Hz in every sample"

[[spec]]
name = "model_agreement"
figure = "model.fc_err_pct"
max = 3
unit = "%"
about = "model against transistors"
