kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.80
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.62
temp = -40

[[spec]]
name = "s21"
about = "S21, 0.3 to 1.0 GHz"
figure = "sp.s21_min_db"
min = 12.0
unit = "dB"
at = {temp = [-40, 85], vdd = 1.62}

[[spec]]
name = "s11"
about = "S11, 0.3 to 1.0 GHz"
figure = "sp.s11_max_db"
max = -8.0
unit = "dB"

[[spec]]
name = "offset_pre"
about = "output offset before calibration, 3 mismatch samples"
figure = "chain.offset_pre_mv"
unit = "mV"
samples = 3
stretch = true

[[spec]]
name = "model_s21"
about = "model against transistors, S21 at 0.9 GHz"
figure = "model.s21_err_db"
max = 1.0
unit = "dB"

[[spec]]
name = "iip3"
about = "IIP3 from the model"
figure = "model.iip3_dbm"
min = -12.0
unit = "dBm"
stretch = true
