* four stages with round widths, the sleep NMOS of stages 1 and 3 at L = 0.8 um
.SUBCKT chox_busdrv4s A X VPWR VGND
XMN1 n1 A VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.6 l=0.8
XMP1 n1 A VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5
XMN2 n2 n1 VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5
XMP2 n2 n1 VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5
XMN3 n3 n2 VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=7.5 l=0.8
XMP3 n3 n2 VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=10.4 l=0.5
XMN4 X n3 VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=18 l=0.5
XMP4 VPWR n3 X VPWR sky130_fd_pr__pfet_g5v0d10v5 w=36 l=0.5
.ENDS chox_busdrv4s
