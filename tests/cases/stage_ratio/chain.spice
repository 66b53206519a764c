* chain.cdl in the style of Magic's extraction, stage 4 in two fingers each
.subckt chox_busdrv4s A X VPWR VGND
X0 n1 A VGND VGND sky130_fd_pr__nfet_g5v0d10v5 ad=0.3 pd=2.2 as=0.24 ps=2 w=0.6 l=0.8
X1 n1 A VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 ad=0.42 pd=2.68 as=0.42 ps=2.68 w=0.84 l=0.5
X2 VGND n1 n2 VGND sky130_fd_pr__nfet_g5v0d10v5 ad=0.6 pd=4 as=0.75 ps=4 w=1.5 l=0.5
X3 n2 n1 VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 ad=1.5 pd=7 as=1.5 ps=7 w=3 l=0.5
X4 n3 n2 VGND VGND sky130_fd_pr__nfet_g5v0d10v5 ad=3 pd=16 as=3 ps=16 w=7.5 l=0.8
X5 n3 n2 VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 ad=5.2 pd=22 as=5.2 ps=22 w=10.4 l=0.5
X6 X n3 VGND VGND sky130_fd_pr__nfet_g5v0d10v5 ad=3.6 pd=20 as=4.5 ps=20 w=9 l=0.5
X7 VGND n3 X VGND sky130_fd_pr__nfet_g5v0d10v5 ad=2.7 pd=20 as=1.8 ps=20 w=9 l=0.5
X8 X n3 VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 ad=9 pd=40 as=9 ps=40 w=18 l=0.5
X9 X n3 VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 ad=7.2 pd=40 as=10.8 ps=40 w=18 l=0.5
C0 A VGND 0.5f
C1 A n1 0.1f
C2 n1 VGND 0.3f
C3 n3 VPWR 0.2f
C4 X VGND 2f
.ends chox_busdrv4s
