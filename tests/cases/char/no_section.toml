kind = "cells"
kit = "ihp-sg13g2"

# The kit's cornerMOSlv.lib has no section mos_nokit.
[[corner]]
name = "typ_1p20V_25C"
process = "nokit"
vdd = 1.2
temp = 25
