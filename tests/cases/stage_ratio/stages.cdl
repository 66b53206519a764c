* chain.cdl as stage subcircuits and a driver of their instances
.SUBCKT chox_busdrv4s_s1 A Y VPWR VGND
XMN Y A VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.6 l=0.8
XMP Y A VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5
.ENDS chox_busdrv4s_s1
.SUBCKT chox_busdrv4s_s2 A Y VPWR VGND
XMN Y A VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5
XMP Y A VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5
.ENDS chox_busdrv4s_s2
.SUBCKT chox_busdrv4s_s3 A Y VPWR VGND
XMN Y A VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=7.5 l=0.8
XMP Y A VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=10.4 l=0.5
.ENDS chox_busdrv4s_s3
.SUBCKT chox_busdrv4s_s4 A Y VPWR VGND
XMN Y A VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=18 l=0.5
XMP VPWR A Y VPWR sky130_fd_pr__pfet_g5v0d10v5 w=36 l=0.5
.ENDS chox_busdrv4s_s4
.SUBCKT chox_busdrv4s A X VPWR VGND
XS1 A n1 VPWR VGND chox_busdrv4s_s1
XS2 n1 n2 VPWR VGND chox_busdrv4s_s2
XS3 n2 n3 VPWR VGND chox_busdrv4s_s3
XS4 n3 X VPWR VGND chox_busdrv4s_s4
.ENDS chox_busdrv4s
