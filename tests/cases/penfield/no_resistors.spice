* chox_and4a netlist in the style of Magic without extresist
.subckt chox_and4a VGND VPWR A B C D X
X0 X a_9 VGND VGND sky130_fd_pr__nfet_g5v0d10v5 ad=0.3 pd=2.33 as=0.29 ps=1.74 w=0.77 l=0.5
X1 a_9 D VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 ad=0.17 pd=1.18 as=0.27 ps=2.15 w=0.68 l=0.5
X2 a_1 B a_2 VGND sky130_fd_pr__nfet_g5v0d10v5 ad=0.31 pd=1.74 as=0.31 ps=1.74 w=1.24 l=0.5
X3 VPWR A a_9 VPWR sky130_fd_pr__pfet_g5v0d10v5 ad=0.37 pd=2.18 as=0.17 ps=1.18 w=0.68 l=0.5
X4 X a_9 VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 ad=0.66 pd=4.15 as=0.37 ps=2.18 w=1.68 l=0.5
X5 a_3 D a_9 VGND sky130_fd_pr__nfet_g5v0d10v5 ad=0.31 pd=1.74 as=0.49 ps=3.27 w=1.24 l=0.5
X6 VPWR C a_9 VPWR sky130_fd_pr__pfet_g5v0d10v5 ad=0.17 pd=1.18 as=0.17 ps=1.18 w=0.68 l=0.5
X7 VGND A a_1 VGND sky130_fd_pr__nfet_g5v0d10v5 ad=0.29 pd=1.74 as=0.31 ps=1.74 w=1.24 l=0.5
X8 a_2 C a_3 VGND sky130_fd_pr__nfet_g5v0d10v5 ad=0.31 pd=1.74 as=0.31 ps=1.74 w=1.24 l=0.5
X9 a_9 B VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 ad=0.17 pd=1.18 as=0.17 ps=1.18 w=0.68 l=0.5
.ends
