* chox_and4a stand-in with round junction sizes and wiring capacitance
.subckt chox_and4a A B C D X VPWR VGND
X0 X nand VGND VGND sky130_fd_pr__nfet_g5v0d10v5 ad=0.5 pd=2 as=0.5 ps=2 w=0.77 l=0.5
X1 nand D VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 ad=0.25 pd=1 as=0.25 ps=1 w=0.68 l=0.5
X2 s1 B s2 VGND sky130_fd_pr__nfet_g5v0d10v5 ad=0.5 pd=2 as=0.5 ps=2 w=1.24 l=0.5
X3 VPWR A nand VPWR sky130_fd_pr__pfet_g5v0d10v5 ad=0.25 pd=1 as=0.25 ps=1 w=0.68 l=0.5
X4 X nand VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 ad=0.5 pd=2 as=0.5 ps=2 w=1.68 l=0.5
X5 s3 D nand VGND sky130_fd_pr__nfet_g5v0d10v5 ad=0.5 pd=2 as=0.5 ps=2 w=1.24 l=0.5
X6 VPWR C nand VPWR sky130_fd_pr__pfet_g5v0d10v5 ad=0.25 pd=1 as=0.25 ps=1 w=0.68 l=0.5
X7 VGND A s1 VGND sky130_fd_pr__nfet_g5v0d10v5 ad=0.5 pd=2 as=0.5 ps=2 w=1.24 l=0.5
X8 s2 C s3 VGND sky130_fd_pr__nfet_g5v0d10v5 ad=0.5 pd=2 as=0.5 ps=2 w=1.24 l=0.5
X9 nand B VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 ad=0.25 pd=1 as=0.25 ps=1 w=0.68 l=0.5
Cw0 VGND s1 0.1f
Cw1 VGND s2 0.1f
Cw2 s3 VGND 0.1f
Cw3 VGND nand 0.4f
Cw4 X nand 0.1f
.ends chox_and4a
