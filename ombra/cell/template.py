SITE = "ombra_dh"
SITE_WIDTH = 0.48
HEIGHT = 7.56
HALF = 3.78
PITCH = 0.42
DBU = 0.001

# layers: (layer, datatype)
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL1_PIN = (8, 2)
METAL1_TEXT = (8, 25)
METAL2 = (10, 0)
METAL2_PIN = (10, 2)
METAL2_TEXT = (10, 25)
PSD = (14, 0)
VIA1 = (19, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
METAL3_PIN = (30, 2)
METAL3_TEXT = (30, 25)
NWELL = (31, 0)
NWELL_PIN = (31, 2)
NBULAY = (32, 0)
SUBSTRATE_TEXT = (40, 25)
BOUNDARY = (189, 4)

# rails
RAIL_WIDTH = 0.28

# diffusion rows of the lower half
NMOS_BOTTOM = 0.28
PMOS_TOP = 3.34

# wells and implants of the lower half; the upper half mirrors them about HALF
NWELL_BOTTOM = 1.80
NWELL_OVERHANG = 0.72
PSD_BOTTOM = 2.20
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
