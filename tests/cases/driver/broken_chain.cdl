.SUBCKT small_s1 A Y VPWR VGND
XMN Y A VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.65 l=0.8
XMP Y A VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5
.ENDS small_s1
.SUBCKT small_s2 A Y VPWR VGND
XMN Y A VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=2.61 l=0.5
XMP Y A VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=3.41 l=0.5
.ENDS small_s2
.SUBCKT small A X VPWR VGND
* THE SECOND STAGE READS A NET THAT THE FIRST DOES NOT DRIVE
XS1 A mid VPWR VGND small_s1
XS2 other X VPWR VGND small_s2
.ENDS small
