[[corner]]
name = "typical"
process = "tt"
temp = 27
