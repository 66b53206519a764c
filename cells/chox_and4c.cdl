.SUBCKT chox_and4c A B C D X VPWR VGND
* NAND4 PULL-DOWN, AS IN CHOX_AND4A
XMNA s1 A VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.97 l=0.5
XMNB s2 B s1 VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.97 l=0.5
XMNC s3 C s2 VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.97 l=0.5
XMND nand D s3 VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.97 l=0.5
* NAND4 PULL-UP, AS WIDE AS THE STACK NMOS
XMPA nand A VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=0.97 l=0.5
XMPB nand B VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=0.97 l=0.5
XMPC nand C VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=0.97 l=0.5
XMPD nand D VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=0.97 l=0.5
* OUTPUT INVERTER, PMOS AS WIDE AS THE NMOS
XMNX X nand VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.82 l=0.5
XMPX X nand VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=0.82 l=0.5
.ENDS chox_and4c
