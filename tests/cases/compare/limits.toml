# test input: balance rows in the form of the locked specification
[[spec]]
name = "balance_inv_2"
figure = "balance_inv_2.ratio"
min = 0.9
max = 1.1
at = {cload = ["10f"]}

[[spec]]
name = "balance_inv_4"
figure = "balance_inv_4.ratio"
min = 0.9
max = 1.1
at = {cload = ["0.02p"]}

[[spec]]
name = "balance_two_loads"
figure = "balance_two_loads.ratio"
at = {cload = ["10f", "20f"]}

[[spec]]
name = "balance_garbled"
figure = "balance_garbled.ratio"
at = {cload = ["20 fF"]}

[[spec]]
name = "balance_twice"
figure = "balance_twice.ratio"
at = {cload = ["10f"]}

[[spec]]
name = "balance_twice"
figure = "balance_twice.ratio"
at = {cload = ["20f"]}
