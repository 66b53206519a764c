* chox_and4a with its supply ports ahead of the inputs
.subckt chox_and4a VGND VPWR A B C D X
X0 X nand VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.77 l=0.5
.ends chox_and4a
