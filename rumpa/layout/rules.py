from rumpa.kit import GRID

# Values follow the kit's Magic tech file (full style) and KLayout deck, each with its rule number.
LAYERS = {
    "dnwell": (64, 18),
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon1": (66, 44),
    "li1": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "polyres": (66, 13),
    "urpm": (79, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "lvtn": (125, 44),
    "hvtp": (78, 44),
    "npc": (95, 20),
    "text": (83, 44),
}

PIN_PURPOSE = 16
LABEL_PURPOSE = 5

CUTS = {"li1": "mcon", "met1": "via", "met2": "via2"}

# wells
DNWELL_WIDTH = 3.0  # dnwell.2
NWELL_OVER_DNWELL_OUT = 0.4  # nwell.5
NWELL_OVER_DNWELL_IN = 1.03  # nwell.6
NWELL_TO_NDIFF = 0.34  # difftap.9
NWELL_TO_DNWELL = 4.5  # nwell.7
LATCHUP_REACH = 15.0  # LU.2, LU.3: furthest diffusion from a tap of the other type

# diffusion and tap
GATE_WIDTH = 0.42  # difftap.2
DIFF_SPACE = 0.27  # difftap.3
NWELL_ENCL_PDIFF = 0.18  # difftap.8
NWELL_ENCL_NTAP = 0.18  # difftap.10
PTAP_TO_NWELL = 0.13  # difftap.11

# poly
POLY_TO_TAP = 0.055  # poly.5
GATE_TO_TAP = 0.3  # poly.6
POLY_ENDCAP = 0.13  # poly.8
POLY_SPACE = 0.21  # poly.2
POLY_TO_DIFF = 0.075  # poly.4
MIN_LENGTH = 0.35  # shortest gate drawn: it holds its own contact (licon.8a)

# licon1
LICON = 0.17  # licon.1
LICON_SPACE = 0.17  # licon.2
DIFF_ENCL_LICON = 0.04  # licon.5a
DIFF_ENCL_LICON_ONE = 0.06  # licon.5c
TAP_ENCL_LICON_ONE = 0.12  # licon.7
POLY_ENCL_LICON = 0.05  # licon.8
POLY_ENCL_LICON_ONE = 0.08  # licon.8a
LICON_TO_GATE = 0.055  # licon.11
POLY_LICON_TO_PDIFF = 0.235  # licon.9 with psd.5a
POLY_LICON_TO_DIFF = 0.19  # licon.14
NPC_ENCL_LICON = 0.1  # licon.15
NPC_SPACE = 0.27  # npc.2

# high-sheet poly resistor, whose bends turn at right angles only (x.2)
RES_WIDTH = 0.35  # poly.1a for p+ poly
RES_CONTACT_WIDTH = 0.19  # licon.1b
RES_CONTACT_LENGTH = 2.0  # licon.1c
RES_CONTACT_SPACE = 0.35  # licon.2b
RES_SPACE = 0.21  # poly.2 between precision resistors, and between the runs and heads of one
RES_TO_DIFF = 0.525  # rpm.3 + rpm.6 + nsd.5a
RES_TO_POLY = 0.48  # poly.9
PSDM_ENCL_RES = 0.11  # as the kit's generator draws it
NPC_ENCL_RES = 0.095  # as the kit's generator draws it
URPM_ENCL_RES = 0.2  # rpm.3

# implants and threshold adjusts
IMPLANT_SPACE = 0.38  # nsd.2, psd.2
IMPLANT_ENCL_DIFF = 0.125  # nsd.5a, psd.5a
VT_ENCL_GATE = 0.18  # lvtn.4b, hvtp.3
LVT_TO_FET = 0.415  # lvtn.3b

# local interconnect and metals
LI_WIDTH = 0.17  # li.1
LI_SPACE = 0.17  # li.3
LI_ENCL_LICON_ONE = 0.08  # li.5
LI_AREA = 0.0561  # li.6
MCON = 0.17  # ct.1
MCON_SPACE = 0.19  # ct.2
M1_WIDTH = 0.14  # m1.1
M1_SPACE = 0.14  # m1.2
M1_ENCL_MCON = 0.03  # m1.4
M1_ENCL_MCON_ONE = 0.06  # m1.5
M1_AREA = 0.083  # m1.6
VIA = 0.15  # via.1a
VIA_SPACE = 0.17  # via.2
M1_ENCL_VIA = 0.055  # via.4a
M1_ENCL_VIA_ONE = 0.085  # via.5a
M2_WIDTH = 0.14  # m2.1
M2_SPACE = 0.14  # m2.2
M2_ENCL_VIA = 0.055  # m2.4
M2_ENCL_VIA_ONE = 0.085  # m2.5
M2_AREA = 0.0676  # m2.6
VIA2 = 0.2  # via2.1a
VIA2_SPACE = 0.2  # via2.2
M2_ENCL_VIA2 = 0.04  # via2.4
M2_ENCL_VIA2_ONE = 0.085  # via2.5
M3_WIDTH = 0.3  # m3.1
M3_SPACE = 0.3  # m3.2
M3_ENCL_VIA2 = 0.065  # m3.4
M3_AREA = 0.24  # m3.6

# per metal: width, space, area
METAL_RULES = {
    "li1": (LI_WIDTH, LI_SPACE, LI_AREA),
    "met1": (M1_WIDTH, M1_SPACE, M1_AREA),
    "met2": (M2_WIDTH, M2_SPACE, M2_AREA),
    "met3": (M3_WIDTH, M3_SPACE, M3_AREA),
}

# per cut: size, space, enclosure below (all sides, one direction), enclosure above (all sides, one direction)
CUT_RULES = {
    "mcon": (MCON, MCON_SPACE, (0.0, 0.0), (M1_ENCL_MCON, M1_ENCL_MCON_ONE)),
    "via": (VIA, VIA_SPACE, (M1_ENCL_VIA, M1_ENCL_VIA_ONE), (M2_ENCL_VIA, M2_ENCL_VIA_ONE)),
    "via2": (VIA2, VIA2_SPACE, (M2_ENCL_VIA2, M2_ENCL_VIA2_ONE), (M3_ENCL_VIA2, M3_ENCL_VIA2)),
}
