.SUBCKT small_s1 A Y VPWR VGND
XMN Y A VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.65 l=0.8
XMP Y A VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5
.ENDS small_s1
.SUBCKT small_s2 A Y VPWR VGND
* THREE NMOS FINGERS OF 0.87 UM, THREE PMOS FINGERS OF 1.14, 1.135 AND 1.135 UM
XMN Y A VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=2.61 l=0.5
XMP Y A VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=3.41 l=0.5
.ENDS small_s2
.SUBCKT small A X VPWR VGND
XS1 A mid VPWR VGND small_s1
XS2 mid X VPWR VGND small_s2
.ENDS small
