[polycon_psdm_space]
kit = "licon.9"
layers = "poly licon to psdm"
kind = "spacing"
source = "periphery"
document = "SkyWater SKY130 PDK documentation, Periphery rules"
form = "licon.9 + psdm.5a"
margin = 0.02
value = 0.13
