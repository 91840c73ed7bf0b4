# test input: one-site tap
family = "tap"
sites = 1
