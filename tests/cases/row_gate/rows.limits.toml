kind = "models"

[[spec]]
name = "bandwidth"
figure = "ac.bw_ghz"
min = 5
unit = "GHz"
about = "chain bandwidth"

[[spec]]
name = "bandwidth_stretch"
figure = "ac.bw_ghz"
min = 6
unit = "GHz"
stretch = true
about = "chain bandwidth at typical"
