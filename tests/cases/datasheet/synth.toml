include = "signoff/synth.limits.toml"

[[spec]]
name = "iip3_transistors"
figure = "two_tone.iip3_dbm"
min = -15
unit = "dBm"
about = "Two-tone IIP3 on the transistors"
