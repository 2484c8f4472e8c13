kind = "models"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.62
temp = 0

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.98
temp = 70

[[spec]]
name = "enc"
figure = "noise.enc_e"
max = 300
unit = "e- rms"
about = "equivalent noise charge"
at = {temp = [0, 70]}

[[spec]]
name = "peaking"
figure = "pulse.peaking_ns"
min = 240
max = 400
unit = "ns"
about = "peaking time"

[[spec]]
name = "power"
figure = "channel.supply_mw"
max = 0.45
unit = "mW"
about = "supply power"
corners = ["tt"]
reason = "the specification states supply power at typical only"
