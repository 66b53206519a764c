* chox_and4a rc netlist in Magic's style with resistors of round values
.subckt chox_and4a VGND VPWR A B C D X
X0 X a_9.t5 VGND.t1 VGND.t0 sky130_fd_pr__nfet_g5v0d10v5 ad=0.3 pd=2.33 as=0.29 ps=1.74 w=0.77 l=0.5
X1 a_9.t1 D VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 ad=0.17 pd=1.18 as=0.27 ps=2.15 w=0.68 l=0.5
X2 a_1.t1 B a_2.t0 VGND.t2 sky130_fd_pr__nfet_g5v0d10v5 ad=0.31 pd=1.74 as=0.31 ps=1.74 w=1.24 l=0.5
X3 VPWR A a_9.t1 VPWR sky130_fd_pr__pfet_g5v0d10v5 ad=0.37 pd=2.18 as=0.17 ps=1.18 w=0.68 l=0.5
X4 X a_9.t6 VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 ad=0.66 pd=4.15 as=0.37 ps=2.18 w=1.68 l=0.5
X5 a_3.t1 D a_9.t0 VGND.t2 sky130_fd_pr__nfet_g5v0d10v5 ad=0.31 pd=1.74 as=0.49 ps=3.27 w=1.24 l=0.5
X6 VPWR C a_9.t1 VPWR sky130_fd_pr__pfet_g5v0d10v5 ad=0.17 pd=1.18 as=0.17 ps=1.18 w=0.68 l=0.5
X7 VGND.t3 A a_1.t0 VGND.t2 sky130_fd_pr__nfet_g5v0d10v5 ad=0.29 pd=1.74 as=0.31 ps=1.74 w=1.24 l=0.5
X8 a_2.t1 C a_3.t0 VGND.t2 sky130_fd_pr__nfet_g5v0d10v5 ad=0.31 pd=1.74 as=0.31 ps=1.74 w=1.24 l=0.5
X9 a_9.t1 B VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 ad=0.17 pd=1.18 as=0.17 ps=1.18 w=0.68 l=0.5
R0 VGND VGND.n0 10
R1 VGND.n0 VGND.t3 20
R2 VGND.n0 VGND.t1 5
R3 VGND.n0 VGND.t0 60
R4 VGND.t0 VGND.t2 60
R5 VGND.t2 VGND.t3 60
R6 a_1.t0 a_1.t1 40
R7 a_2.t0 a_2.t1 50
R8 a_3.t0 a_3.t1 100
R9 a_3.t1 a_3.t0 100
R10 a_9.t0 a_9.n0 30
R11 a_9.n0 a_9.t5 70
R12 a_9.n0 a_9.t1 200
R13 a_9.n0 a_9.t6 100
.ends
