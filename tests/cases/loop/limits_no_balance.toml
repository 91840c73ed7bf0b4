kind = "cells"
kit = "sky130"

[[spec]]
name = "area_clkinv_4"
figure = "yolk_clkinv_4.area_um2"
max = 13.1381
