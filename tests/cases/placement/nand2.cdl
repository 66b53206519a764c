.SUBCKT nand2 A B Y VPWR VGND
XMNA s1 A VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.90 l=0.5
XMNB Y B s1 VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.90 l=0.5
XMPA Y A VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=2.00 l=0.5
XMPB Y B VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=1.00 l=0.5
.ENDS nand2
