from .layers import KIT

SITE = "ombra_dh"
SITE_WIDTH = 0.48
HEIGHT = 7.56
HALF = 3.78
PITCH = 0.42
DBU = 0.001

# layers, from the kit's table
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

# diffusion rows of the lower half
NMOS_BOTTOM = 0.28
PMOS_TOP = 3.34

# wells and implants of the lower half; the upper half mirrors them about HALF
NWELL_BOTTOM = 1.80
NWELL_OVERHANG = 0.72
# one pSD edge for split and compact cells, so that every pair abuts in every flip: at least
# pSD.j past the compact NMOS gates (1.02 + 0.30) and pSD.i short of its PMOS gates (2.22 - 0.30)
PSD_BOTTOM = 1.80
# pSD runs this far past the left and right edges so that PMOS Activ may come
# within ACTIV_MARGIN of the edge; FILL_X1 between two cells still leaves 0.32 um (pSD.b)
PSD_OVERHANG = 0.08
NBULAY_GROWTH = 1.24

# Activ edge to cell edge: half of Act.b, so that abutted cells keep 0.21 um
ACTIV_MARGIN = 0.11

# channel of the lower half: routing tracks and the gate contact row
TRACKS = range(0, 19)
NMOS_TRACKS = (2, 3)
CONTACT_TRACK = 4
PMOS_TRACKS = (6, 5)

# arrangements: split and short draw each transistor as a leg in both halves, short with no
# input column beside the output's stripe and short input pins; compact draws the network once
# in the lower half at twice the leg width
ARRANGEMENTS = ("split", "short", "compact")

# compact channel: k = 2 lies over the wider NMOS Activ and k = 5 within M1.b of the PMOS
# contacts, so only k = 3 and 4 are left, the gate contacts on k = 4
COMPACT_TRACKS = (3, 4)
COMPACT_NMOS_TRACKS = (3,)
COMPACT_PMOS_TRACKS = ()

# short input pins: Metal2 over the gate contact and the Metal3 tracks on either side of it
PIN_TRACKS = (3, 5)

# rules used by the generator (SG13G2 Layout Rules, Rev. 0.4)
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
