GRID = 0.005            # x.1b: manufacturing grid

# LVT model bins
LVT_L_MIN = 0.35        # poly.1b: LVT PMOS gate length; the lvt models start at 0.35 um
LVT_W_MIN = 0.42        # smallest finger width with a model bin for nfet/pfet_01v8_lvt

# Diffusion and tap
DIFFTAP_1 = 0.15        # difftap.1: diff/tap width
DIFFTAP_3 = 0.27        # difftap.3: diff/tap spacing
POLY_1A = 0.15          # poly.1a: poly width
POLY_2 = 0.21           # poly.2: poly spacing
POLY_4 = 0.075          # poly.4: poly (not a gate) to diff spacing
POLY_7 = 0.25           # poly.7: diff extension past a gate
POLY_8 = 0.13           # poly.8: poly extension past diff (end cap)

# Contacts
LICON_1 = 0.17          # licon.1: licon size
LICON_2 = 0.17          # licon.2: licon spacing
LICON_5A = 0.04         # licon.5a: diff enclosure of licon
LICON_5C = 0.06         # licon.5c: diff enclosure of licon in one direction
LICON_7 = 0.12          # licon.7: tap enclosure of licon in one direction
LICON_8 = 0.05          # licon.8: poly enclosure of poly licon
LICON_8A = 0.08         # licon.8a: poly enclosure of poly licon in one direction
LICON_11 = 0.055        # licon.11: diff licon to gate spacing
LICON_14 = 0.19         # licon.14: poly licon to diff spacing
LICON_9 = 0.235         # licon.9 + psdm.5a: poly licon to p diffusion spacing
LICON_15 = 0.10         # licon.15: npc enclosure of poly licon
NPC_1 = 0.27            # npc.1: npc width

# Local interconnect and metals
LI_1 = 0.17             # li.1: li1 width
LI_3 = 0.17             # li.3: li1 spacing
LI_5 = 0.08             # li.5: li1 enclosure of licon in one direction
LI_6 = 0.0561           # li.6: li1 area (um2)
CT_1 = 0.17             # ct.1: mcon size
CT_2 = 0.19             # ct.2: mcon spacing
M1_1 = 0.14             # m1.1: met1 width
M1_2 = 0.14             # m1.2: met1 spacing
M1_4 = 0.03             # m1.4: met1 enclosure of mcon
M1_5 = 0.06             # m1.5: met1 enclosure of mcon in one direction
M1_6 = 0.083            # m1.6: met1 area (um2)
VIA_1A = 0.15           # via.1a: via size
VIA_2 = 0.17            # via.2: via spacing
VIA_4A = 0.055          # via.4a: met1 enclosure of via
VIA_5A = 0.085          # via.5a: met1 enclosure of via in one direction
M2_1 = 0.14             # m2.1: met2 width
M2_2 = 0.14             # m2.2: met2 spacing
M2_4 = 0.055            # m2.4: met2 enclosure of via
M2_5 = 0.085            # m2.5: met2 enclosure of via in one direction
M2_6 = 0.0676           # m2.6: met2 area (um2)
VIA2_1A = 0.20          # via2.1a: via2 size
VIA2_2 = 0.20           # via2.2: via2 spacing
VIA2_4 = 0.04           # via2.4: met2 enclosure of via2
VIA2_4A = 0.085         # via2.4a: met2 enclosure of via2 in one direction
M3_1 = 0.30             # m3.1: met3 width
M3_2 = 0.30             # m3.2: met3 spacing
M3_4 = 0.065            # m3.4: met3 enclosure of via2
VIA3_1 = 0.20           # via3.1: via3 size
VIA3_2 = 0.20           # via3.2: via3 spacing
VIA3_4 = 0.06           # via3.4: met3 enclosure of via3
VIA3_5 = 0.09           # via3.5: met3 enclosure of via3 in one direction
M4_1 = 0.30             # m4.1: met4 width
M4_2 = 0.30             # m4.2: met4 spacing
M4_3 = 0.065            # m4.3: met4 enclosure of via3

# Implants and wells
NSD_PSD_5A = 0.125      # nsd.5a / psd.5a: implant enclosure of diff or tap
NSD_PSD_1 = 0.38        # nsd.1 / psd.1: implant width and spacing
LVTN_1A = 0.38          # lvtn.1a: lvtn width
LVTN_4B = 0.18          # lvtn.4b: lvtn enclosure of the gate's diff
NWELL_1 = 0.84          # nwell.1: nwell width
NWELL_2A = 1.27         # nwell.2a: nwell spacing
NWELL_5 = 0.18          # difftap.8 / nwell: nwell enclosure of pdiff and of n tap
DIFF_NWELL = 0.34       # difftap.9: ndiff to nwell spacing
PTAP_NWELL = 0.13       # difftap.10: p tap to nwell spacing

# MIM capacitor
CAPM_1 = 1.0            # capm.1: capm width
CAPM_2A = 0.84          # capm.2a: capm spacing
CAPM_2B = 1.2           # capm.2b / capm.2b_a: bottom plate (capm grown by capm.3) to bottom plate or other met3
CAPM_3 = 0.14           # capm.3: met3 enclosure of capm
CAPM_4 = 0.14           # capm.4: capm enclosure of via3
CAPM_5 = 0.14           # capm.5: capm spacing to via3 not over it
CAPM_8 = 0.14           # capm.8: capm spacing to via2 (Magic: 0.10 from via2 grown by via2.4)
CAPM_11 = 1.34          # capm.11: capm to met3 not under it (Magic full rules; the KLayout deck has 0.5)
MIM_SIDE_MAX = 30.0     # wmax/lmax of the kit's MIM generator in Magic; no capm rule gives one

# Native nfet
# Model bins: lmin <= L < lmax, wmin <= W < wmax (upper ends open)
NVT_L_MIN = 0.5         # lowest lmin of the bins; also hvpoly.13, the gate length inside HVI
NVT_L_END = 0.908       # highest lmax of the bins: L must stay under it (0.905 on the grid)
NVT_W_MIN = 0.42        # lowest wmin of the bins, per finger; also diff/tap.2 in Magic
NVT_W_END = 101.0       # highest wmax of the bins, per finger
HVDIFFTAP_22 = 0.185    # hvdifftap.22: HVI enclosure of diff (0.18; Magic's cifoutput grows MV diff by 0.185)
HVDIFFTAP_23 = 0.18     # hvdifftap.23: diff or tap outside HVI to HVI
HVNTM_3 = 0.185         # hvntm.3: hvntm enclosure of n+ diff inside HVI
HVNTM_6A = 0.185        # hvntm.6a: p+ tap to hvntm
HVI_2A = 0.7            # hvi.2a: HVI spacing
HVI_5 = 0.7             # hvi.5: HVI to nwell

# Tap resistances (not rules)
RDN = 120.0             # rdn: n+ diffusion sheet resistance, ohm/sq
RDP = 197.0             # rdp: p+ diffusion sheet resistance, ohm/sq
RCN = 182.0             # rcn: one licon on n+ diffusion, ohm
RCP = 600.0             # rcp: one licon on p+ diffusion, ohm

# Unit-cap array
M4_5B = 0.4             # m4.5ab / met4.5b: spacing of met4 wider than 3 um (a large unit's top plate) to other met4

# Poly resistors
RES_WIDTHS = (0.35, 0.69, 1.41, 2.85, 5.73)  # the kit's devices: its generator and fixed-width subcircuits
RES_W_MIN = 0.35        # Magic: width xhrpoly / uhrpoly (P+ poly.1a); the KLayout deck has none
RES_L_MIN = 0.5         # lmin of the kit's generator for both resistors
XPC_INTO_BODY = 0.08    # Magic cifinput: the head (xpc) grows 0.08 into poly.res (licon.8a)
RES_HEAD = 2.16         # Magic: extend xpc/a xhrpoly,uhrpoly (licon.1c + li.5): head past the body
RES_SPACE = 0.21        # Magic: spacing xhrpoly,uhrpoly,xpc among themselves (poly.2)
POLY_9 = 0.48           # Magic: precision resistor (and its head) to diff or tap (poly.9)
LICON_1B = 0.19         # licon.1b: a resistor head's licon width (Magic's CONT slots on xpc)
LICON_1C = 2.0          # licon.1c: a resistor head's licon length
LICON_RES_SPACE = 0.52  # Magic's CONT slots on xpc: resistor licons side by side ("520 satisfies no. of contacts")
RPM_1A = 1.27           # rpm.1a / urpm.1a: rpm and urpm width
RPM_2 = 0.84            # rpm.2 / urpm.2: rpm and urpm spacing
RPM_3 = 0.2             # rpm.3: rpm (urpm) enclosure of the resistor's poly (Magic's RPM: grow 200)
NPC_RES = 0.095         # npc enclosure of a precision resistor's poly (Magic's NPC: grow 95)
PSD_RES = 0.11          # psdm enclosure of a precision resistor's poly (Magic's PSDM: grow 110)
