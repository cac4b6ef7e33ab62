include = "tests/cases/row_gate/rows.limits.toml"

[[spec]]
name = "la_gain"
figure = "la_ac.la_gain_db"
min = 24
unit = "dB"
about = "limiting amplifier gain"
