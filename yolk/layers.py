"""GDS layers of the kit's KLayout layer map, as (layer, datatype)."""

NWELL = (64, 20)
NWELL_LABEL = (64, 5)
PWELL_LABEL = (64, 59)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
NPC = (95, 20)
NSDM = (93, 44)
PSDM = (94, 20)
LI = (67, 20)
LI_LABEL = (67, 5)
MCON = (67, 44)
MET1 = (68, 20)
MET1_LABEL = (68, 5)
VIA = (68, 44)
MET2 = (69, 20)
MET2_LABEL = (69, 5)
STDCELL = (81, 4)
BOUNDARY = (235, 4)

CUT_BETWEEN = {
    ("li", "met1"): MCON,
    ("met1", "met2"): VIA,
}
METAL = {"li": LI, "met1": MET1, "met2": MET2}
