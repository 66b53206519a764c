* chox_and4a stand-in with round sizes for the hand model
.subckt chox_and4a A B C D X VPWR VGND
X0 VGND A s1 VGND sky130_fd_pr__nfet_g5v0d10v5 ad=0.5 pd=2 as=0.5 ps=2 w=1 l=0.5
X1 s1 B s2 VGND sky130_fd_pr__nfet_g5v0d10v5 ad=0.5 pd=2 as=0.5 ps=2 w=1 l=0.5
X2 s2 C s3 VGND sky130_fd_pr__nfet_g5v0d10v5 ad=0.5 pd=2 as=0.5 ps=2 w=1 l=0.5
X3 s3 D nand VGND sky130_fd_pr__nfet_g5v0d10v5 ad=0.5 pd=2 as=0.5 ps=2 w=1 l=0.5
X4 nand A VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 ad=0.25 pd=1 as=0.25 ps=1 w=1 l=0.5
X5 VPWR B nand VPWR sky130_fd_pr__pfet_g5v0d10v5 ad=0.25 pd=1 as=0.25 ps=1 w=1 l=0.5
X6 nand C VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 ad=0.25 pd=1 as=0.25 ps=1 w=1 l=0.5
X7 VPWR D nand VPWR sky130_fd_pr__pfet_g5v0d10v5 ad=0.25 pd=1 as=0.25 ps=1 w=1 l=0.5
X8 X nand VGND VGND sky130_fd_pr__nfet_g5v0d10v5 ad=1 pd=0 as=0 ps=0 w=1 l=0.5
X9 X nand VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 ad=1 pd=0 as=0 ps=0 w=2 l=0.5
Cw0 s1 VGND 0.1f
Cw1 s2 VGND 0.1f
Cw2 s3 VGND 0.1f
Cw3 nand VGND 0.4f
Cw4 X VGND 0.6f
Cw5 A VGND 0.5f
.ends chox_and4a
