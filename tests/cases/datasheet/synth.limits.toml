kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "slow_hot"
process = "ss"
vdd = 1.62
temp = 85

[[spec]]
name = "conversion_gain"
figure = "chain.cg_db"
min = 14
unit = "dB"
at = {frf = [4.0e8, 2.45e9]}
about = "Conversion gain (transistors)"

[[spec]]
name = "s11"
figure = "lna_ac.s11_max_db"
max = -8
unit = "dB"
about = "S11 (transistors)"

[[spec]]
name = "lna_noise_figure"
figure = "lna_noise.nf_max_db"
max = 5
unit = "dB"
about = "LNA noise figure (transistors)"

[[spec]]
name = "supply_power"
figure = "chain.power_mw"
max = 22
unit = "mW"
at = {frf = 2.45e9}
corners = ["tt"]
about = "Supply power (transistors)"

[[spec]]
name = "iip3"
figure = "model.iip3_dbm"
min = -15
unit = "dBm"
about = "Receiver IIP3 (model)"

[[spec]]
name = "cascade_noise_figure"
figure = "cascade_noise.nf_db"
max = 5.5
unit = "dB"
stretch = true
corners = ["tt"]
about = "Cascade noise figure"
