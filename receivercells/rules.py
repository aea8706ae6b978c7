"""Drawing rules of the SKY130 periphery, in um, named after the kit's rule."""

GRID = 0.005

# thick-oxide devices
MIN_L_G5V0D10V5 = 0.5
MIN_W_G5V0D10V5 = 0.42
MAX_L_MODEL = 20.0

# diffusion and tap
DIFFTAP_14 = 0.29     # mv diffusion width
DIFFTAP_15A = 0.30    # mv diffusion spacing
DIFFTAP_15B = 0.37    # mv n-diffusion to mv p-tap
DIFFTAP_9 = 0.34      # n-diffusion to n-well
DIFFTAP_11 = 0.13     # p-tap to n-well
DIFFTAP_17 = 0.33     # n-well enclosure of mv p-diffusion
DIFFTAP_19 = 0.33     # n-well enclosure of mv n-tap
DIFFTAP_20 = 0.76     # mv diffusion in n-well to p-tap

# poly
POLY_2 = 0.21         # poly spacing
POLY_7 = 0.25         # diffusion extension past the gate
POLY_8 = 0.13         # poly extension past diffusion

# licon
LICON_1 = 0.17        # size
LICON_2 = 0.17        # spacing
LICON_4 = 0.09        # diffusion licon to npc
LICON_5A = 0.04       # diffusion enclosure
LICON_5C = 0.06       # diffusion enclosure in one direction
LICON_7 = 0.12        # tap enclosure in one direction
LICON_8 = 0.05        # poly enclosure
LICON_8A = 0.08       # poly enclosure in one direction
LICON_9 = 0.235       # poly licon to p-diffusion
LICON_11 = 0.055      # diffusion licon to gate
LICON_14 = 0.19       # poly licon to diffusion
NPC_1 = 0.27          # npc width
NPC_ENCLOSURE = 0.10  # npc around a poly licon, as the kit's Magic rules grow it

# local interconnect and mcon
LI_1 = 0.17
LI_3 = 0.17
LI_5 = 0.08           # enclosure of licon in one direction
LI_6 = 0.0561         # minimum area, um2
CT_1 = 0.17           # mcon size
CT_2 = 0.19           # mcon spacing

# metal 1 and via
M1_1 = 0.14
M1_2 = 0.14
M1_4 = 0.03           # enclosure of mcon
M1_5 = 0.06           # enclosure of mcon on two adjacent edges
M1_6 = 0.083          # minimum area, um2
VIA_1A = 0.15
VIA_2 = 0.17
VIA_4A = 0.055        # met1 enclosure of via
VIA_5A = 0.085        # met1 enclosure of via on two adjacent edges

# metal 2
M2_1 = 0.14
M2_2 = 0.14
M2_4 = 0.055
M2_5 = 0.085
M2_6 = 0.0676

# implants and markers
NSD_ENCLOSURE = 0.125  # nsdm and psdm around diffusion or tap
HVI_1 = 0.6
HVI_2A = 0.7
HVNTM_1 = 0.7
HVNTM_2 = 0.7
HVNTM_3 = 0.185        # hvntm enclosure of mv n-diffusion
HVI_ENCLOSURE = 0.185  # hvi around mv diffusion and tap
NWELL_1 = 0.84

# latch-up: any diffusion within this distance of a contacted tap
LU_2 = 15.0

# MiM capacitor (cap_mim_m3_1) and the metals over it
CAPM_1 = 1.0          # capm width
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
M3_1 = 0.3
M4_1 = 0.3
M4_3 = 0.065          # met4 enclosure of via3
