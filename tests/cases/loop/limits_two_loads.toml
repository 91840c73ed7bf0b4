kind = "cells"
kit = "sky130"

[[spec]]
name = "balance_clkinv_4"
figure = "balance_clkinv_4.ratio"
min = 0.9
max = 1.1
at = {cload = ["20f", "40f"]}
