.SUBCKT chox_busdrv4s_s1 A Y VPWR VGND
* SLEEP NMOS AT L = 0.8 UM
XMN Y A VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.61 l=0.8
XMP Y A VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=1.05 l=0.5
.ENDS chox_busdrv4s_s1
.SUBCKT chox_busdrv4s_s2 A Y VPWR VGND
XMN Y A VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=1.48 l=0.5
XMP Y A VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=3.69 l=0.5
.ENDS chox_busdrv4s_s2
.SUBCKT chox_busdrv4s_s3 A Y VPWR VGND
* SLEEP NMOS AT L = 0.8 UM
XMN Y A VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=7.55 l=0.8
XMP Y A VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=12.98 l=0.5
.ENDS chox_busdrv4s_s3
.SUBCKT chox_busdrv4s_s4 A Y VPWR VGND
XMN Y A VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=18.25 l=0.5
XMP Y A VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=45.62 l=0.5
.ENDS chox_busdrv4s_s4
.SUBCKT chox_busdrv4s A X VPWR VGND
* FOUR ABUTTED INVERTER STAGES
XS1 A y1 VPWR VGND chox_busdrv4s_s1
XS2 y1 y2 VPWR VGND chox_busdrv4s_s2
XS3 y2 y3 VPWR VGND chox_busdrv4s_s3
XS4 y3 X VPWR VGND chox_busdrv4s_s4
.ENDS chox_busdrv4s
