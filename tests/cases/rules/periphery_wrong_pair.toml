# licon.9 and psdm.5a with kit values that add up to 0.255, not Magic's 0.235.
# Each is kit_value + margin, and the pair sums above 0.235, so only the
# exact sum catches it (design review T4).

[polycon_psdm_space]
kit = "licon.9"
layers = "poly licon to psdm"
kind = "spacing"
source = "periphery"
document = "SkyWater SKY130 PDK documentation, Periphery rules"
form = "licon.9 + psdm.5a"
kit_value = 0.03
margin = 0.02
value = 0.05

[psdm_pdiff_enclosure]
kit = "psdm.5a"
layers = "psdm around pdiff"
kind = "enclosure"
source = "periphery"
document = "SkyWater SKY130 PDK documentation, Periphery rules"
form = "licon.9 + psdm.5a"
kit_value = 0.225
margin = 0.02
value = 0.245
