# A corner that names two lib files, which the characteriser refuses
[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 25
lib = ["lib/chox_tt_025C_3v30.lib", "lib/chox_tt_025C_3v30_copy.lib"]
