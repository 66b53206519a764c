* chox_and4a whose stack has a node the study does not probe
.subckt chox_and4a A B C D X VPWR VGND
X0 X nand VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.77 l=0.5
X7 VGND A s0 VGND sky130_fd_pr__nfet_g5v0d10v5 w=1.24 l=0.5
.ends chox_and4a
