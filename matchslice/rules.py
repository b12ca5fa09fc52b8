from dataclasses import dataclass


@dataclass(frozen=True)
class Rule:
    name: str
    value_um: float


# grid
MANUFACTURING_GRID = Rule("x.1b", 0.005)

# diffusion and tap
DIFFUSION_SPACING = Rule("difftap.3", 0.27)
NWELL_ENCLOSURE_P_DIFFUSION = Rule("difftap.8", 0.18)
NWELL_SPACING_N_DIFFUSION = Rule("difftap.9", 0.34)

# nwell
NWELL_WIDTH = Rule("nwell.1", 0.84)
NWELL_SPACING = Rule("nwell.2a", 1.27)

# poly
POLY_WIDTH = Rule("poly.1a", 0.15)
POLY_SPACING = Rule("poly.2", 0.21)
POLY_SPACING_DIFFUSION = Rule("poly.4", 0.075)
DIFFUSION_EXTENSION_PAST_GATE = Rule("poly.7", 0.25)
POLY_ENDCAP = Rule("poly.8", 0.13)

# licon
LICON_WIDTH = Rule("licon.1", 0.17)
LICON_SPACING = Rule("licon.2", 0.17)
DIFFUSION_ENCLOSURE_LICON = Rule("licon.5a", 0.04)
DIFFUSION_ENCLOSURE_LICON_ONE_SIDE = Rule("licon.5c", 0.06)
POLY_ENCLOSURE_LICON = Rule("licon.8", 0.05)
POLY_ENCLOSURE_LICON_ONE_SIDE = Rule("licon.8a", 0.08)
POLY_LICON_SPACING_PSDM = Rule("licon.9", 0.11)
DIFFUSION_LICON_SPACING_GATE = Rule("licon.11", 0.055)
POLY_LICON_SPACING_DIFFUSION = Rule("licon.14", 0.19)

# implants
PSDM_ENCLOSURE_P_DIFFUSION = Rule("psdm.5a", 0.125)

# Magic checks licon.9 against the diffusion, so the psdm enclosure adds on
POLY_LICON_SPACING_P_DIFFUSION = Rule(
    "licon.9 + psdm.5a",
    round(POLY_LICON_SPACING_PSDM.value_um + PSDM_ENCLOSURE_P_DIFFUSION.value_um, 3),
)

# hvt
# magic generates hvtp around each hvt gate and checks hvtp.4 from gate to gate, 0.36 um
HVT_GATE_SPACING_SVT_GATE = Rule("hvtp.4", 0.36)

# li1
LI_WIDTH = Rule("li.1", 0.17)
LI_SPACING = Rule("li.3", 0.17)
LI_ENCLOSURE_LICON_ONE_SIDE = Rule("li.5", 0.08)

# mcon
MCON_WIDTH = Rule("ct.1", 0.17)
MCON_SPACING = Rule("mcon.2", 0.19)
LI_ENCLOSURE_MCON = Rule("ct.4", 0.0)
MET1_ENCLOSURE_MCON = Rule("met1.4", 0.03)
MET1_ENCLOSURE_MCON_ONE_SIDE = Rule("met1.5", 0.06)

# met1
MET1_WIDTH = Rule("met1.1", 0.14)
MET1_SPACING = Rule("met1.2", 0.14)

# via1
VIA1_WIDTH = Rule("via.1a", 0.15)
MET1_ENCLOSURE_VIA1 = Rule("via.4a", 0.055)
MET1_ENCLOSURE_VIA1_ONE_SIDE = Rule("via.5a", 0.085)

# met2
MET2_WIDTH = Rule("met2.1", 0.14)
MET2_SPACING = Rule("met2.2", 0.14)
MET2_ENCLOSURE_VIA1 = Rule("met2.4", 0.055)
MET2_ENCLOSURE_VIA1_ONE_SIDE = Rule("met2.5", 0.085)

# via2
VIA2_WIDTH = Rule("via2.1a", 0.20)
MET2_ENCLOSURE_VIA2 = Rule("via2.4", 0.04)
MET2_ENCLOSURE_VIA2_ONE_SIDE = Rule("via2.4a", 0.085)

# met3
MET3_SPACING = Rule("met3.2", 0.30)
MET3_ENCLOSURE_VIA2 = Rule("met3.4", 0.065)

# devices outside areaid.standardc
TRANSISTOR_MIN_WIDTH = Rule("difftap.2", 0.42)
MIN_GATE_LENGTH = Rule("poly.1a", 0.15)
