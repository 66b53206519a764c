* chox_and4b stand-in for its Magic extraction, with the devices and draft widths of cells/chox_and4b.cdl
* The NOR2 PMOS are split into two 1.7 um fingers each, as the PMOS row is 1.7 um wide.
.subckt chox_and4b A B C D X VPWR VGND
X0 VGND A s1 VGND sky130_fd_pr__nfet_g5v0d10v5 ad=0.3555 pd=2.59 as=0.225 ps=1.4 w=0.9 l=0.5
X1 n1 B s1 VGND sky130_fd_pr__nfet_g5v0d10v5 ad=0.3555 pd=2.59 as=0.225 ps=1.4 w=0.9 l=0.5
X2 VPWR A n1 VPWR sky130_fd_pr__pfet_g5v0d10v5 ad=0.4977 pd=3.31 as=0.315 ps=1.76 w=1.26 l=0.5
X3 n1 B VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 ad=0.315 pd=1.76 as=0.4977 ps=3.31 w=1.26 l=0.5
X4 s2 C VGND VGND sky130_fd_pr__nfet_g5v0d10v5 ad=0.225 pd=1.4 as=0.3555 ps=2.59 w=0.9 l=0.5
X5 s2 D n2 VGND sky130_fd_pr__nfet_g5v0d10v5 ad=0.225 pd=1.4 as=0.3555 ps=2.59 w=0.9 l=0.5
X6 n2 C VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 ad=0.315 pd=1.76 as=0.4977 ps=3.31 w=1.26 l=0.5
X7 VPWR D n2 VPWR sky130_fd_pr__pfet_g5v0d10v5 ad=0.4977 pd=3.31 as=0.315 ps=1.76 w=1.26 l=0.5
X8 X n1 VGND VGND sky130_fd_pr__nfet_g5v0d10v5 ad=0.2 pd=1.3 as=0.316 ps=2.39 w=0.8 l=0.5
X9 VGND n2 X VGND sky130_fd_pr__nfet_g5v0d10v5 ad=0.316 pd=2.39 as=0.2 ps=1.3 w=0.8 l=0.5
X10 VPWR n1 p1 VPWR sky130_fd_pr__pfet_g5v0d10v5 ad=0.6715 pd=4.19 as=0.425 ps=2.2 w=1.7 l=0.5
X11 p1 n2 X VPWR sky130_fd_pr__pfet_g5v0d10v5 ad=0.425 pd=2.2 as=0.425 ps=2.2 w=1.7 l=0.5
X12 X n2 p1 VPWR sky130_fd_pr__pfet_g5v0d10v5 ad=0.425 pd=2.2 as=0.425 ps=2.2 w=1.7 l=0.5
X13 p1 n1 VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 ad=0.425 pd=2.2 as=0.6715 ps=4.19 w=1.7 l=0.5
Cw0 A B 1.52e-16
Cw1 A VGND 2.41e-16
Cw2 A VPWR 2.23e-16
Cw3 A n1 8.9e-17
Cw4 B VGND 1.98e-16
Cw5 B VPWR 2.05e-16
Cw6 B n1 1.37e-16
Cw7 C D 1.52e-16
Cw8 C VGND 2.07e-16
Cw9 C VPWR 2.16e-16
Cw10 C n2 8.6e-17
Cw11 D VGND 2.79e-16
Cw12 D VPWR 2.11e-16
Cw13 D n2 1.41e-16
Cw14 VGND VPWR 3.98e-15
Cw15 VGND X 2.64e-16
Cw16 VGND n1 3.12e-16
Cw17 VGND n2 3.08e-16
Cw18 VGND s1 1.71e-17
Cw19 VGND s2 1.69e-17
Cw20 VGND p1 2.2e-18
Cw21 VPWR X 1.46e-16
Cw22 VPWR n1 3.37e-16
Cw23 VPWR n2 3.29e-16
Cw24 VPWR p1 9.14e-17
Cw25 VPWR s1 1.3e-18
Cw26 VPWR s2 1.3e-18
Cw27 X n1 4.6e-17
Cw28 X n2 1.18e-16
Cw29 X p1 7.8e-17
Cw30 n1 n2 2.4e-17
Cw31 n1 p1 3.1e-17
Cw32 n1 s1 2.9e-18
Cw33 n2 p1 2.6e-17
Cw34 n2 s2 3.1e-18
.ends chox_and4b
