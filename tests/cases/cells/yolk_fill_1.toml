# test input: one-site fill
family = "fill"
sites = 1
