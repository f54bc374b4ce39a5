[[spec]]
name = "follow_typical"
figure = "thd.gain"
min = 0.95
max = 1.05
