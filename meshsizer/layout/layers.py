"""GDS layers of SG13G2 and the spacings that the tiler and the router draw with."""

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
PSD = (14, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
METAL3_PIN = (30, 2)
METAL3_TEXT = (30, 25)
NWELL = (31, 0)
THICK_OXIDE = (44, 0)

# drawing grid of every shape, in dbu (1 nm)
GRID = 5

# contacts and vias, in dbu
CONT_SIZE = 160
CONT_SPACE = 200
VIA_SIZE = 190
VIA_PAD = 300

# wires
TRACK_WIDTH = 300
TRACK_PITCH = 600
TRACK_CLEARANCE = 500
STUB_WIDTH = 200
WIRE_MIN = 1200
# Trunks over the rows are kept two track pitches apart where they run side by side, to cut the
# coupling between them. Three pitches pushed trunks out past the rows and cost area.
TRUNK_PITCH = 1200

# gate straps
POLY_BAR = 360
BAR_SPACE = 300

# guard rings
RING_WIDTH = 360
RING_CLEARANCE = 600
IMPLANT_MARGIN = 100
PFET_IMPLANT = (180, 400)
# The n-well edge must keep 0.62 um from its own ties (NW.e1) and from the NMOS
# rows and their p+ ties (NW.d1, NW.f1) under thick oxide.
WELL_MARGIN = 700
OXIDE_MARGIN = 500

# placement
RUN_GAP = 600
DUMMY_SPACE = 200
GROUP_GAP = 600
ROW_GAP = 1200
WELL_GAP = 2000
CHANNEL_CLEARANCE = 800
