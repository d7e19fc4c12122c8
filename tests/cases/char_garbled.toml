[[corner]]
name = "tt_027C_0v50"
process = "tt"
vdd 0.5
temp = 27
