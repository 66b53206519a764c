* three NMOS on VGND that one diffusion strip cannot hold, for the column count
.SUBCKT chox_breaks A B X VPWR VGND
XMN1 n1 A VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
XMN2 X n1 VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
XMN3 m1 B VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
XMP1 n1 A VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
.ENDS chox_breaks
