[[corner]]
name    = "hot"
process = "tt"
temp    = 125
