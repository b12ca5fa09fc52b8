[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 25
volts = 1.8
