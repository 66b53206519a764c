.SUBCKT chox_and4a A B C D X VPWR VGND
XMNA s1 A VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=1.00 l=0.5
XMNB nand B s1 VGND sky130_fd_pr__nfet_g5v0d10v5 w=1.00 l=0.5
XMPA nand A VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=0.80 l=0.5
XMNX X nand VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.60 l=0.5
XMPX X nand VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=1.20 l=0.5
.ENDS chox_and4a
