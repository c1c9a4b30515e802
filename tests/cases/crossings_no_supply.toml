[[corner]]
name = "ff_hot"
process = "ff"
temp = 70
