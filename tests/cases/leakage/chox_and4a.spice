* chox_and4a, extracted by Magic
.subckt chox_and4a A B C D X VPWR VGND
X0 VPWR C nand VPWR sky130_fd_pr__pfet_g5v0d10v5 ad=0.23 pd=1.42 as=0.23 ps=1.42 w=0.92 l=0.5
X1 X nand VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 ad=0.6715 pd=4.19 as=0.38405 ps=2.2 w=1.7 l=0.5
X2 X nand VGND VGND sky130_fd_pr__nfet_g5v0d10v5 ad=0.3239 pd=2.43 as=0.23462 ps=1.47 w=0.82 l=0.5
X3 s1 B s2 VGND sky130_fd_pr__nfet_g5v0d10v5 ad=0.2425 pd=1.47 as=0.2425 ps=1.47 w=0.97 l=0.5
X4 nand B VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 ad=0.23 pd=1.42 as=0.23 ps=1.42 w=0.92 l=0.5
X5 s3 D nand VGND sky130_fd_pr__nfet_g5v0d10v5 ad=0.2425 pd=1.47 as=0.38315 ps=2.73 w=0.97 l=0.5
X6 nand D VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 ad=0.23 pd=1.42 as=0.3634 ps=2.63 w=0.92 l=0.5
X7 VGND A s1 VGND sky130_fd_pr__nfet_g5v0d10v5 ad=0.23462 pd=1.47 as=0.2425 ps=1.47 w=0.97 l=0.5
X8 VPWR A nand VPWR sky130_fd_pr__pfet_g5v0d10v5 ad=0.38405 pd=2.2 as=0.23 ps=1.42 w=0.92 l=0.5
X9 s2 C s3 VGND sky130_fd_pr__nfet_g5v0d10v5 ad=0.2425 pd=1.47 as=0.2425 ps=1.47 w=0.97 l=0.5
Cw0 A B 1.6276e-16
Cw1 A VGND 2.5235e-16
Cw2 A VPWR 2.2907e-16
Cw3 A X 1.699e-17
Cw4 A nand 1.5475e-16
Cw5 B C 1.6276e-16
Cw6 B VGND 2.0914e-16
Cw7 B VPWR 2.1632e-16
Cw8 B X 3.53e-18
Cw9 B nand 6.411e-17
Cw10 C D 1.6276e-16
Cw11 C VGND 2.0794e-16
Cw12 C VPWR 2.1632e-16
Cw13 C X 2.07e-18
Cw14 C nand 6.551e-17
Cw15 D VGND 2.8439e-16
Cw16 D VPWR 2.1519e-16
Cw17 D X 1.34e-18
Cw18 D nand 1.7811e-16
Cw19 VGND VPWR 2.69261e-15
Cw20 VGND X 2.1518e-16
Cw21 VGND nand 4.4401e-16
Cw22 VGND s1 1.85e-17
Cw23 VGND s2 1.682e-17
Cw24 VGND s3 1.631e-17
Cw25 VPWR X 4.159e-17
Cw26 VPWR nand 4.6267e-16
Cw27 VPWR s1 1.31e-18
Cw28 VPWR s2 1.31e-18
Cw29 VPWR s3 1.31e-18
Cw30 X nand 1.3759e-16
Cw31 X s1 4.95e-18
Cw32 X s2 2.9e-18
Cw33 X s3 1.85e-18
Cw34 nand s1 2.56e-18
Cw35 nand s2 2.89e-18
Cw36 nand s3 4.61e-18
.ends chox_and4a
