# LAYERS (GDS layer, datatype)
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
NPC = (95, 20)
NSDM = (93, 44)
PSDM = (94, 20)
LVTN = (125, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)

# label and pin purposes of each routing layer
LABEL = {LI: (67, 5), MET1: (68, 5), MET2: (69, 5), MET3: (70, 5)}
PIN = {LI: (67, 16), MET1: (68, 16), MET2: (69, 16), MET3: (70, 16)}

# Every length below is in nanometres and carries the name of its rule in the kit's
# periphery rules.
GRID = 5  # x.1b

# WELL AND DIFFUSION
NWELL_WIDTH = 840  # nwell.1
NWELL_SPACE = 1270  # nwell.2a
DIFF_WIDTH = 150  # difftap.1
DIFF_SPACE = 270  # difftap.3
NWELL_ENCLOSE_PDIFF = 180  # difftap.8
NDIFF_TO_NWELL = 340  # difftap.9
NWELL_ENCLOSE_NTAP = 180  # difftap.10
PTAP_TO_NWELL = 130  # difftap.11

# POLY
POLY_WIDTH = 150  # poly.1a
PFET_LVT_LENGTH = 350  # poly.1b
POLY_SPACE = 210  # poly.2
POLY_TO_DIFF = 75  # poly.4
DIFF_EXTENSION = 250  # poly.7
POLY_ENDCAP = 130  # poly.8

# LOCAL INTERCONNECT CONTACT
LICON_SIZE = 170  # licon.1
LICON_SPACE = 170  # licon.2
DIFF_ENCLOSE_LICON = 40  # licon.5a
DIFF_ENCLOSE_LICON_END = 60  # licon.5c
TAP_ENCLOSE_LICON = 120  # licon.7
POLY_ENCLOSE_LICON = 50  # licon.8
POLY_ENCLOSE_LICON_END = 80  # licon.8a
LICON_TO_GATE = 55  # licon.11
POLY_LICON_TO_DIFF = 190  # licon.14
POLY_LICON_TO_PDIFF = 235  # licon.9 with psd.5a
NPC_ENCLOSE_LICON = 100  # licon.15
NPC_WIDTH = 270  # npc.1
NPC_SPACE = 270  # npc.2
DIFF_LICON_TO_NPC = 90  # licon.4

# IMPLANTS
IMPLANT_WIDTH = 380  # nsd.1, psd.1
IMPLANT_SPACE = 380  # nsd.2, psd.2
IMPLANT_ENCLOSE_DIFF = 125  # nsd.5a, psd.5a
LVTN_WIDTH = 380  # lvtn.1a
LVTN_SPACE = 380  # lvtn.2
LVTN_ENCLOSE_GATE = 180  # lvtn.4b

# LOCAL INTERCONNECT
LI_WIDTH = 170  # li.1
LI_SPACE = 170  # li.3
LI_ENCLOSE_LICON_END = 80  # li.5

# METAL 1
MCON_SIZE = 170  # ct.1
MCON_SPACE = 190  # ct.2
MET1_WIDTH = 140  # m1.1
MET1_SPACE = 140  # m1.2
MET1_ENCLOSE_MCON = 30  # m1.4
MET1_ENCLOSE_MCON_END = 60  # m1.5

# VIA AND METAL 2
VIA1_SIZE = 150  # via.1a
VIA1_SPACE = 170  # via.2
MET1_ENCLOSE_VIA1 = 55  # via.4a
MET1_ENCLOSE_VIA1_END = 85  # via.5a
MET2_WIDTH = 140  # m2.1
MET2_SPACE = 140  # m2.2
MET2_ENCLOSE_VIA1 = 55  # m2.4
MET2_ENCLOSE_VIA1_END = 85  # m2.5

# VIA2 AND METAL 3
VIA2_SIZE = 200  # via2.1a
VIA2_SPACE = 200  # via2.2
MET2_ENCLOSE_VIA2 = 40  # via2.4
MET2_ENCLOSE_VIA2_END = 85  # via2.5
MET3_WIDTH = 300  # m3.1
MET3_SPACE = 300  # m3.2
MET3_ENCLOSE_VIA2 = 65  # m3.4
