.SUBCKT tie_low LO VPWR VGND
XMN LO VPWR VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5

.SUBCKT tie_high HI VPWR VGND
XMP HI VGND VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5
.ENDS
