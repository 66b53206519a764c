* chox_and4b stand-in with round sizes for the hand model, NOR2 PMOS in two fingers
.subckt chox_and4b A B C D X VPWR VGND
X0 s1 A VGND VGND sky130_fd_pr__nfet_g5v0d10v5 ad=0.5 pd=2 as=0.5 ps=2 w=1 l=0.5
X1 n1 B s1 VGND sky130_fd_pr__nfet_g5v0d10v5 ad=0.5 pd=2 as=0.5 ps=2 w=1 l=0.5
X2 n1 A VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 ad=0.25 pd=1 as=0.25 ps=1 w=1 l=0.5
X3 VPWR B n1 VPWR sky130_fd_pr__pfet_g5v0d10v5 ad=0.25 pd=1 as=0.25 ps=1 w=1 l=0.5
X4 s2 C VGND VGND sky130_fd_pr__nfet_g5v0d10v5 ad=0.5 pd=2 as=0.5 ps=2 w=1 l=0.5
X5 n2 D s2 VGND sky130_fd_pr__nfet_g5v0d10v5 ad=0.5 pd=2 as=0.5 ps=2 w=1 l=0.5
X6 n2 C VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 ad=0.25 pd=1 as=0.25 ps=1 w=1 l=0.5
X7 VPWR D n2 VPWR sky130_fd_pr__pfet_g5v0d10v5 ad=0.25 pd=1 as=0.25 ps=1 w=1 l=0.5
X8 X n1 VGND VGND sky130_fd_pr__nfet_g5v0d10v5 ad=1 pd=0 as=0 ps=0 w=1 l=0.5
X9 X n2 VGND VGND sky130_fd_pr__nfet_g5v0d10v5 ad=1 pd=0 as=0 ps=0 w=1 l=0.5
X10 p1 n1 VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 ad=0.5 pd=0 as=0 ps=0 w=2 l=0.5
X11 VPWR n1 p1 VPWR sky130_fd_pr__pfet_g5v0d10v5 ad=0 pd=0 as=0.5 ps=0 w=2 l=0.5
X12 X n2 p1 VPWR sky130_fd_pr__pfet_g5v0d10v5 ad=1 pd=0 as=0.5 ps=0 w=2 l=0.5
X13 p1 n2 X VPWR sky130_fd_pr__pfet_g5v0d10v5 ad=0.5 pd=0 as=1 ps=0 w=2 l=0.5
Cw0 X VGND 0.5f
Cw1 n1 VGND 0.5f
Cw2 n2 VGND 0.5f
Cw3 p1 VGND 0.1f
Cw4 s1 VGND 0.1f
Cw5 s2 VGND 0.1f
.ends chox_and4b
