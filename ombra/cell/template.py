from .layers import KIT

SITE = "ombra_dh"
SITE_WIDTH = 0.48
HEIGHT = 7.56
HALF = 3.78
PITCH = 0.42
DBU = 0.001

# kit layers
ACTIV = KIT["Activ.drawing"]
GATPOLY = KIT["GatPoly.drawing"]
CONT = KIT["Cont.drawing"]
METAL1 = KIT["Metal1.drawing"]
METAL1_PIN = KIT["Metal1.pin"]
METAL1_TEXT = KIT["Metal1.text"]
METAL2 = KIT["Metal2.drawing"]
METAL2_PIN = KIT["Metal2.pin"]
METAL2_TEXT = KIT["Metal2.text"]
PSD = KIT["pSD.drawing"]
VIA1 = KIT["Via1.drawing"]
VIA2 = KIT["Via2.drawing"]
METAL3 = KIT["Metal3.drawing"]
METAL3_PIN = KIT["Metal3.pin"]
METAL3_TEXT = KIT["Metal3.text"]
NWELL = KIT["NWell.drawing"]
NWELL_PIN = KIT["NWell.pin"]
NBULAY = KIT["nBuLay.drawing"]
SUBSTRATE_TEXT = KIT["Substrate.text"]
BOUNDARY = KIT["prBoundary.boundary"]

# rails
RAIL_WIDTH = 0.28

# lower-half diffusion rows
NMOS_BOTTOM = 0.28
PMOS_TOP = 3.34

# lower-half wells and implants
NWELL_BOTTOM = 1.80
NWELL_OVERHANG = 0.72
# split and compact cells share one pSD edge so that any pair abuts in every flip; it lies at
# least pSD.j above the compact NMOS gates (1.02 + 0.30) and pSD.i below the compact PMOS gates
# (2.22 - 0.30)
PSD_BOTTOM = 1.80
# pSD reaches past the left and right cell edges so that PMOS Activ may come within
# ACTIV_MARGIN of the edge; two cells with FILL_X1 between them still keep 0.32 um of pSD apart
# (pSD.b)
PSD_OVERHANG = 0.08
NBULAY_GROWTH = 1.24

# Activ to cell edge
ACTIV_MARGIN = 0.11  # abutted cells keep Act.b

# lower-half channel tracks
TRACKS = range(0, 19)
NMOS_TRACKS = (2, 3)
CONTACT_TRACK = 4
PMOS_TRACKS = (6, 5)

# cell arrangements
ARRANGEMENTS = ("split", "short", "compact")

# a compact cell keeps only tracks 3 and 4 for its channel, the gate contacts on 4, since track 2
# lies over the wider NMOS Activ and track 5 comes within M1.b of the PMOS contacts
COMPACT_TRACKS = (3, 4)
COMPACT_NMOS_TRACKS = (3,)
COMPACT_PMOS_TRACKS = ()

# short input pin tracks
PIN_TRACKS = (3, 5)

# SG13G2 layout rules, Rev. 0.4
CONT_SIZE = 0.16            # Cnt.a
CONT_ACTIV_ENCLOSURE = 0.07  # Cnt.c
CONT_POLY_ENCLOSURE = 0.07   # Cnt.d
ACTIV_SPACE = 0.21          # Act.b
POLY_SPACE = 0.18           # Gat.b
POLY_ENDCAP = 0.18          # Gat.c
METAL1_WIDTH = 0.16         # M1.a
METAL1_SPACE = 0.18         # M1.b
METAL1_AREA = 0.09          # M1.d
VIA_SIZE = 0.19             # V1.a, Vn.a
VIA1_ENDCAP = 0.05          # V1.c1
VIA1_ENCLOSURE = 0.01       # V1.c
METAL2_WIDTH = 0.20         # Mn.a
METAL2_SPACE = 0.21         # Mn.b
METAL2_ENDCAP = 0.05        # Mn.c1
METAL2_ENCLOSURE = 0.005    # Mn.c
METAL2_AREA = 0.144         # Mn.d


def track_y(k):
    return round(PITCH * k, 3)


def pin_x(j):
    return round(0.24 + SITE_WIDTH * j, 3)


def mirror_y(y):
    return round(HEIGHT - y, 3)
