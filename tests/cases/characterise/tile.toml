# chox_and4a and the tile stand-in at the 3.3 V corners
include = "signoff/choxstack_3v3.limits.toml"

[library]
cells = ["chox_and4a", "chox_and4a_tile4"]
lef = ["lef/{cell}.lef"]
verilog = "cells/{cell}.v"

[[cell]]
name = "chox_and4a"
ports = "A B C D X VPWR VGND"

[[cell]]
name = "chox_and4a_tile4"
lef = ["tests/cases/characterise/{cell}.lef"]
ports = "A0 B0 C0 A1 B1 C1 A2 B2 C2 A3 B3 C3 EN X0 X1 X2 X3 VPWR VGND"

[spice]
options = "gmin=1e-17 abstol=1e-16"
