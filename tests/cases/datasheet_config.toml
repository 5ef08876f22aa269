# datasheet_config.toml: a small configuration for the table generator

[[spec]]
name   = "gain"
figure = "loop.gain_db"
min    = 50
unit   = "dB"
about  = "loop gain"

[[spec]]
name    = "gain_slow_hot"
figure  = "loop.gain_db"
min     = 50
unit    = "dB"
about   = "loop gain, slow-hot"

[[spec]]
name    = "offset"
figure  = "front.residue_offset_mv"
max     = 7.8
unit    = "mV"
samples = 3
about   = "residue offset"

[[spec]]
name    = "agree_transistor_tt"
figure  = "code.sndr32_db"
stretch = true

[[spec]]
name    = "agree_model_tt"
figure  = "model.sndr32_db"
stretch = true

[[spec]]
name   = "sndr"
figure = "model.sndr_db"
min    = 46
about  = "model SNDR"

[[goal]]
figure = "agreement_tt_db"
value  = "abs(spec.agree_transistor_tt - spec.agree_model_tt)"
max    = 3

[[spec]]
name    = "aperture"
figure  = "front.aperture_ps"
unit    = "ps"
stretch = true
about   = "aperture delay"
