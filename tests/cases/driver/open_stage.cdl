.SUBCKT open_s1 A Y VPWR VGND
XMN Y A VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.65 l=0.8
XMP Y A VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5
.SUBCKT open A X VPWR VGND
XS1 A X VPWR VGND open_s1
.ENDS open
