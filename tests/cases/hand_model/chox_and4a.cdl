* chox_and4a stand-in schematic for the hand model
.SUBCKT chox_and4a A B C D X VPWR VGND
XMNA s1 A VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
XMNB s2 B s1 VGND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
XMNC s3 C s2 VGND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
XMND nand D s3 VGND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
XMPA nand A VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
XMPB nand B VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
XMPC nand C VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
XMPD nand D VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
XMNX X nand VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
XMPX X nand VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
.ENDS chox_and4a
