"""SKY130 GDS layer map (layer, datatype) used by the generators."""

NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
LI = (67, 20)
LI_LABEL = (67, 5)
MCON = (67, 44)
MET1 = (68, 20)
MET1_LABEL = (68, 5)
VIA = (68, 44)
MET2 = (69, 20)
MET2_LABEL = (69, 5)
VIA2 = (69, 44)
MET3 = (70, 20)
MET3_LABEL = (70, 5)
VIA3 = (70, 44)
MET4 = (71, 20)
MET4_LABEL = (71, 5)
CAPM = (89, 44)
HVI = (75, 20)
HVNTM = (125, 20)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)

LABEL_OF = {
    LI: LI_LABEL,
    MET1: MET1_LABEL,
    MET2: MET2_LABEL,
    MET3: MET3_LABEL,
    MET4: MET4_LABEL,
}
