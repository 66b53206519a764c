* nand2 stand-in for the sizing study's layout load, written for the tests
.subckt chox_and4a A B C D X VPWR VGND
X0 VGND A s1 VGND sky130_fd_pr__nfet_g5v0d10v5 ad=0.3 pd=1.6 as=0.25 ps=1.5 w=1 l=0.5
X1 nand B s1 VGND sky130_fd_pr__nfet_g5v0d10v5 ad=0.4 pd=2 as=0.25 ps=1.5 w=1 l=0.5
X2 nand A VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 ad=0.2 pd=1.2 as=0.32 ps=2 w=0.8 l=0.5
X3 X nand VGND VGND sky130_fd_pr__nfet_g5v0d10v5 ad=0.18 pd=1.8 as=0.24 ps=2.4 w=0.6 l=0.5
X4 X nand VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 ad=0.15 pd=1.1 as=0.21 ps=1.3 w=0.6 l=0.5
X5 VPWR nand X VPWR sky130_fd_pr__pfet_g5v0d10v5 ad=0.09 pd=0.7 as=0.15 ps=1.1 w=0.6 l=0.5
Cw0 A B 1e-16
Cw1 nand VGND 5e-16
Cw2 X VGND 2.5e-16
.ends chox_and4a
