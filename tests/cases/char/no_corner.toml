kind = "cells"
kit = "ihp-sg13g2"

[[spec]]
name = "dly_tau"
figure = "tau.tau_ps"
min = 150
unit = "ps"
