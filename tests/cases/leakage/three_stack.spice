* chox_and4a whose stack lost its B device
.subckt chox_and4a A B C D X VPWR VGND
X0 X nand VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.77 l=0.5
X4 X nand VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=1.68 l=0.5
X5 s3 D nand VGND sky130_fd_pr__nfet_g5v0d10v5 w=1.24 l=0.5
X7 VGND A s1 VGND sky130_fd_pr__nfet_g5v0d10v5 w=1.24 l=0.5
X8 s2 C s3 VGND sky130_fd_pr__nfet_g5v0d10v5 w=1.24 l=0.5
.ends chox_and4a
