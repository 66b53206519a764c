* chox_and4a stand-in whose stack has C below B
.subckt chox_and4a A B C D X VPWR VGND
X0 X nand VGND VGND sky130_fd_pr__nfet_g5v0d10v5 ad=0.3 pd=2.33 as=0.29 ps=1.74 w=0.77 l=0.5
X1 nand D VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 ad=0.17 pd=1.18 as=0.27 ps=2.15 w=0.68 l=0.5
X2 s1 C s2 VGND sky130_fd_pr__nfet_g5v0d10v5 ad=0.31 pd=1.74 as=0.31 ps=1.74 w=1.24 l=0.5
X3 VPWR A nand VPWR sky130_fd_pr__pfet_g5v0d10v5 ad=0.37 pd=2.18 as=0.17 ps=1.18 w=0.68 l=0.5
X4 X nand VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 ad=0.66 pd=4.15 as=0.37 ps=2.18 w=1.68 l=0.5
X5 s3 D nand VGND sky130_fd_pr__nfet_g5v0d10v5 ad=0.31 pd=1.74 as=0.49 ps=3.27 w=1.24 l=0.5
X6 VPWR C nand VPWR sky130_fd_pr__pfet_g5v0d10v5 ad=0.17 pd=1.18 as=0.17 ps=1.18 w=0.68 l=0.5
X7 VGND A s1 VGND sky130_fd_pr__nfet_g5v0d10v5 ad=0.29 pd=1.74 as=0.31 ps=1.74 w=1.24 l=0.5
X8 s2 B s3 VGND sky130_fd_pr__nfet_g5v0d10v5 ad=0.31 pd=1.74 as=0.31 ps=1.74 w=1.24 l=0.5
X9 nand B VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 ad=0.17 pd=1.18 as=0.17 ps=1.18 w=0.68 l=0.5
Cw0 nand VGND 1e-15
.ends chox_and4a
