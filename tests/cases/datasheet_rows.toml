[[corner]]
name = "tt"

[[spec]]
name = "chain_gain"
figure = "ac.gain_4k_db"
min = 86
unit = "dB"
about = "EMF to out2 at 4 kHz"

[[spec]]
name = "residual_offset"
figure = "trim.residual_uv"
max = 200
samples = 30

[[spec]]
name = "model_gain"
figure = "model.gain_error_db"
max = 1

[[spec]]
name = "unmeasured"
figure = "ac.other"
max = 1
