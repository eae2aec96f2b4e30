[[spec]]
name = "power_fast"
figure = "convert.power_fast_uw"
max = 150
unit = "uW"
about = "Fast-range power"

[[spec]]
name = "model_sndr"
figure = "model.sndr_db"
min = 57
unit = "dB"
about = "Model SNDR"

[[spec]]
name = "model_dnl"
figure = "model.dnl_lsb"
max = 0.8
unit = "LSB"
about = "Model |DNL| with mismatch"
