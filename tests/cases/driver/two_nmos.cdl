.SUBCKT two_nmos A Y VPWR VGND
XMN1 Y A VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.65 l=0.5
XMN2 Y A VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.65 l=0.5
XMP Y A VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5
.ENDS two_nmos
