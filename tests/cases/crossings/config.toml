include = "tests/cases/crossings/case.limits.toml"
name = "case"

[[corner]]
name = "cold"
process = "ss"
vdd = 1.62
temp = -20
res = "low"
cap = "low"

[[corner]]
name = "hot"
process = "ff"
vdd = 1.62
temp = 85

[[spec]]
name = "loop1_cm_stability"
figure = "loop1.cm_phase_margin_deg"
min = 45
unit = "deg"
about = "first integrator common-mode loop phase margin"

[[spec]]
name = "comparator_decision"
figure = "comparator.decision_ns"
max = 50
unit = "ns"
