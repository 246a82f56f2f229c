"""SKY130 layout rules that the generators draw to, in um, with the kit's rule names."""

GRID = 0.005                  # manufacturing grid

# local interconnect and its contacts
LICON = 0.17                  # licon.1
LI_WIDTH = 0.17               # li.1
LI_END_ENCLOSURE = 0.08       # li.5, over a licon in one direction
TAP_ENCLOSURE = 0.12          # licon.7, tap over its licon in one direction
MCON = 0.17                   # ct.1
MCON_END_ENCLOSURE = 0.06     # met1.5, in one direction

# metal
MET1_WIDTH = 0.14             # met1.1
MET1_SPACING = 0.14           # met1.2
MET2_SPACING = 0.14           # met2.2

# via1
VIA1 = 0.15                   # via.1a
VIA1_ENCLOSURE = 0.055        # via.4a and met2.4
VIA1_END_ENCLOSURE = 0.085    # via.5a and met2.5, in one direction

# wells and taps
DIFF_SPACING = 0.27           # difftap.3
NWELL_WIDTH = 0.84            # nwell.1
NWELL_OVER_PDIFF = 0.18       # difftap.8
NWELL_OVER_NTAP = 0.18        # difftap.10
NDIFF_TO_NWELL = 0.34         # difftap.9
PTAP_TO_NWELL = 0.13          # difftap.11
TAP_DISTANCE = 15.0           # LU.2 and LU.3, from any diffusion to its nearest tap

# shapes that follow from the rules above
# Magic draws a via1 as its cut with the metal1 enclosure around it.
VIA1_SIDE = VIA1 + 2 * VIA1_ENCLOSURE                      # 0.26
VIA1_LONG_SIDE = VIA1 + 2 * VIA1_END_ENCLOSURE             # 0.32
MCON_PAD_LONG = MCON + 2 * MCON_END_ENCLOSURE              # 0.29
TAP_WIDTH = LICON + 2 * TAP_ENCLOSURE                      # 0.41
LI_PAD_LONG = LICON + 2 * LI_END_ENCLOSURE                 # 0.33
NWELL_MARGIN = max(NWELL_OVER_PDIFF, NWELL_OVER_NTAP)

# the project's own rules
SHIELD_MARGIN = 1.0           # metal5 shield beyond every capm edge of a shielded capacitor pair
