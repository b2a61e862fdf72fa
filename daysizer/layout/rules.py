# ============================================================================
# rules.py    SKY130 layers and drawing rules in nm
# ============================================================================

# Values come from the kit's KLayout deck (sky130A_mr.drc) and Magic's full
# rules (sky130A.tech). Names follow the rule numbers of the periphery rules.

GRID = 5

# ----------------------------------------------------------------------------
# GDS layers
# ----------------------------------------------------------------------------

NWELL = (64, 20)
DIFF  = (65, 20)
TAP   = (65, 44)
POLY  = (66, 20)
LICON = (66, 44)
NPC   = (95, 20)
NSDM  = (93, 44)
PSDM  = (94, 20)
LI    = (67, 20)
MCON  = (67, 44)
MET1  = (68, 20)
VIA1  = (68, 44)
MET2  = (69, 20)
VIA2  = (69, 44)
MET3  = (70, 20)

LABEL = {LI: (67, 5), MET1: (68, 5), MET2: (69, 5), MET3: (70, 5)}

# ----------------------------------------------------------------------------
# Diffusion, tap and wells
# ----------------------------------------------------------------------------

DIFF_SPACE       = 270   # difftap.3
GATE_WIDTH       = 420   # diff/tap.2, narrowest transistor
GATE_EXTENSION   = 250   # poly.7, diffusion beyond the gate
NWELL_WIDTH      = 840   # nwell.1
NWELL_SPACE      = 1270  # nwell.2a
NWELL_PDIFF      = 180   # diff/tap.8
NWELL_NDIFF      = 340   # diff/tap.9
NWELL_NTAP       = 180   # diff/tap.10
NWELL_PTAP       = 130   # diff/tap.11
IMPLANT_WIDTH    = 380   # nsdm.2, psdm.2
IMPLANT_SPACE    = 380   # nsdm.1, psdm.1
IMPLANT_DIFF     = 125   # nsd/psd enclosure of diffusion and tap
TAP_REACH        = 15000 # LU.2, LU.3

# ----------------------------------------------------------------------------
# Poly and local interconnect contacts
# ----------------------------------------------------------------------------

POLY_WIDTH       = 150   # poly.1a
POLY_SPACE       = 210   # poly.2
POLY_ENDCAP      = 130   # poly.8
POLY_DIFF        = 75    # poly.4
LICON_SIZE       = 170   # licon.1
LICON_SPACE      = 170   # licon.2
LICON_DIFF       = 40    # licon.5a
LICON_DIFF_ONE   = 60    # licon.5c, on two opposite sides
LICON_TAP_ONE    = 120   # licon.7, on two opposite sides
LICON_GATE       = 55    # licon.11
LICON_POLY       = 50    # licon.8
LICON_POLY_ONE   = 80    # licon.8a, on two opposite sides
POLY_LICON_DIFF  = 190   # licon.14
NPC_LICON        = 100   # npc enclosure of a poly licon
NPC_WIDTH        = 270   # npc.1
NPC_SPACE        = 270   # npc.2

# ----------------------------------------------------------------------------
# Local interconnect and metals
# ----------------------------------------------------------------------------

LI_WIDTH         = 170   # li.1
LI_SPACE         = 170   # li.3
LI_LICON_ONE     = 80    # li.5, on two opposite sides
LI_AREA          = 56100 # li.6, nm2

MCON_SIZE        = 170   # ct.1
MCON_SPACE       = 190   # ct.2
MET1_MCON        = 30    # m1.4
MET1_MCON_ONE    = 60    # m1.5, on two opposite sides

MET1_WIDTH       = 140   # m1.1
MET1_SPACE       = 140   # m1.2
MET1_AREA        = 83000 # m1.6, nm2

VIA1_SIZE        = 150   # via.1a
VIA1_SPACE       = 170   # via.2
MET1_VIA1        = 55    # via.4a
MET1_VIA1_ONE    = 85    # via.5a, on two adjacent sides
MET2_VIA1        = 55    # m2.4
MET2_VIA1_ONE    = 85    # m2.5

MET2_WIDTH       = 140   # m2.1
MET2_SPACE       = 140   # m2.2
MET2_AREA        = 67600 # m2.6, nm2

VIA2_SIZE        = 200   # via2.1a
VIA2_SPACE       = 200   # via2.2
MET2_VIA2        = 40    # via2.4
MET2_VIA2_ONE    = 85    # via2.5
MET3_VIA2        = 65    # m3.4

MET3_WIDTH       = 300   # m3.1
MET3_SPACE       = 300   # m3.2
MET3_AREA        = 240000  # m3.6, nm2


def snap(value, grid=GRID):
    return grid * round(value / grid)


def snap_down(value, grid=GRID):
    return grid * (value // grid)


def snap_up(value, grid=GRID):
    return -grid * (-value // grid)
