"""Drawing rules of the SKY130 periphery, in um, named after the kit's rule."""

GRID = 0.005

# thick-oxide devices
MIN_L_G5V0D10V5 = 0.5
MIN_W_G5V0D10V5 = 0.42
MAX_L_MODEL = 20.0

# diffusion and tap
DIFFTAP_14 = 0.29     # mv diffusion width
DIFFTAP_19 = 0.33     # n-well enclosure of mv n-tap

# poly
POLY_8 = 0.13         # poly extension past diffusion

# licon
LICON_1 = 0.17        # size
LICON_2 = 0.17        # spacing
LICON_5C = 0.06       # diffusion enclosure in one direction
LICON_7 = 0.12        # tap enclosure in one direction
LICON_8A = 0.08       # poly enclosure in one direction
LICON_11 = 0.055      # diffusion licon to gate
NPC_ENCLOSURE = 0.10  # npc around a poly licon, as the kit's Magic rules grow it

# local interconnect and mcon
LI_5 = 0.08           # enclosure of licon in one direction
CT_1 = 0.17           # mcon size
CT_2 = 0.19           # mcon spacing

# metal 1 and via
M1_5 = 0.06           # enclosure of mcon on two adjacent edges
VIA_1A = 0.15
VIA_2 = 0.17
VIA_4A = 0.055        # met1 enclosure of via
VIA_5A = 0.085        # met1 enclosure of via on two adjacent edges

# metal 2, via2 and metal 3
M2_5 = 0.085
VIA2_1 = 0.2          # via2 size
VIA2_4A = 0.085       # met2 enclosure of via2 on two adjacent edges
M3_1 = 0.3            # met3 width
M3_2 = 0.3            # met3 spacing
M3_4 = 0.065          # met3 enclosure of via2

# latch-up, from Magic's rules: diffusion to a contacted tap of its own well
LU_2 = 15.0

# implants and markers
NSD_ENCLOSURE = 0.125  # nsdm and psdm around diffusion or tap
HVNTM_3 = 0.185        # hvntm enclosure of mv n-diffusion
HVI_ENCLOSURE = 0.185  # hvi around mv diffusion and tap

# MiM capacitor (cap_mim_m3_1) and the metals over it
CAPM_2A = 0.84        # capm spacing
CAPM_3 = 0.14         # met3 enclosure of capm
CAPM_4 = 0.14         # capm enclosure of via3
MIM_MIN_SIDE = 2.0    # smallest and largest unit the kit's cap_mim_m3_1 device takes
MIM_MAX_SIDE = 30.0
CAMIMC = 2.0e-15      # F/um2, the kit's typical area coefficient
CPMIMC = 0.19e-15     # F/um, the kit's typical perimeter coefficient
M3_DW = -0.025        # um, the kit's width bias of a MiM side
VIA3_1 = 0.2          # via3 size
VIA3_2 = 0.2          # via3 spacing
VIA3_5 = 0.09         # met3 enclosure of via3 on two adjacent edges
M4_3 = 0.065          # met4 enclosure of via3
