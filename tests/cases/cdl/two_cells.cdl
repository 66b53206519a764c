.subckt inv_pair IN OUT VPWR VGND
*.PININFO IN:I OUT:O VPWR:P VGND:G
XMN1 mid IN VGND VGND sky130_fd_pr__nfet_g5v0d10v5
+ w=0.84 l=0.5
* SECOND STAGE
MN2 OUT mid VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w = 1.26u l = 0.5u
XMP1 mid IN VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=1.84 l=0.5 m=1
MP2 OUT mid VPWR VPWR
+ sky130_fd_pr__pfet_g5v0d10v5
+ W=2.76 L=0.6
.ends

.SUBCKT tie_low LO VPWR VGND
XMN LO VPWR VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
.ENDS tie_low
.END
