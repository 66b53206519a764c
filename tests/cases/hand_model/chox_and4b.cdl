* chox_and4b stand-in schematic for the hand model
.SUBCKT chox_and4b A B C D X VPWR VGND
XMNA s1 A VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
XMNB n1 B s1 VGND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
XMPA n1 A VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
XMPB n1 B VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
XMNC s2 C VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
XMND n2 D s2 VGND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
XMPC n2 C VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
XMPD n2 D VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
XMNX1 X n1 VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
XMNX2 X n2 VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
XMPX1 p1 n1 VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5
XMPX2 X n2 p1 VPWR sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5
.ENDS chox_and4b
