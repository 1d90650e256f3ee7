include = "signoff/synth.toml"
name = "synth_records"
