kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27
params = {mode = 1}

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 3.0
temp = 125
params = {mode = 1}

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 3.6
temp = -40
params = {mode = 1}

[[spec]]
name = "gain_dc"
figure = "loop.gain_db"
min = 80
unit = "dB"
about = "DC gain"
at = {mode = [1, 0]}

[[spec]]
name = "idd_fast"
figure = "supply.idd_ma"
max = 4
unit = "mA"
about = "supply current, fast"
at = {mode = 1}
corners = ["tt"]

[[spec]]
name = "noise"
figure = "noise.en_nv"
max = 12
unit = "nV/rtHz"
about = "input noise at 1 MHz"
at = {mode = 1}
stretch = true

[[spec]]
name = "psrr"
figure = "psrr.vdd_db"
min = 40
unit = "dB"
about = "PSRR from VDD"
at = {mode = 1}
samples = 3

[[spec]]
name = "model_settle"
figure = "model.settle_error_pct"
max = 15
unit = "%"
about = "model settling against the transistors"
