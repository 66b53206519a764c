* chox_and4a netlist cut short inside its subcircuit, with no .ends
.subckt chox_and4a A B C D X VPWR VGND
X0 X nand VGND VGND sky130_fd_pr__nfet_g5v0d10v5 ad=0.30415 pd=2.33 as=0.28532 ps=1.74 w=0.77 l=0.5
X4 X nand VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 ad=0.6636 pd=4.15 as=0.3675 ps=2.18 w=1.68 l=0.5
Cw0 A B 1.1857e-16
