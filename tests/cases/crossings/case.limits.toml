kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[spec]]
name = "loop1_stability"
figure = "loop1.phase_margin_deg"
min = 60
unit = "deg"
about = "first OTA differential loop phase margin"

[[spec]]
name = "ota1_phase_margin"
figure = "loop1.phase_margin_deg"
min = 60
unit = "deg"
corners = ["slow"]
about = "first OTA phase margin at slow"
