* chox_and4a with a line cut in half
.subckt chox_and4a A B C D X VPWR VGND
X0 X nand VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.77 l=0.5
X1 nand D VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=0.68 l=0.5
Cw0 A B
.ends chox_and4a
