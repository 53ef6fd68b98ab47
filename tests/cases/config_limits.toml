kind = "models"
kit = "sky130"

[[corner]]
name = "tt_1v80_27C"
process = "tt"
vdd = 1.80
temp = 27

[[corner]]
name = "ss_1v62_85C"
process = "ss"
vdd = 1.62
temp = 85
