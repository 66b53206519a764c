* chox_and4a_tile4 stand-in: four copies of build/extracted/chox_and4a.spice with EN on every D,
* and 1.5 fF of met3 EN bus to the rails
.subckt chox_and4a_tile4 A0 B0 C0 A1 B1 C1 A2 B2 C2 A3 B3 C3 EN X0 X1 X2 X3 VPWR VGND
X0 VPWR C0 xs0_nand VPWR sky130_fd_pr__pfet_g5v0d10v5 ad=0.23 pd=1.42 as=0.23 ps=1.42 w=0.92 l=0.5
X1 X0 xs0_nand VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 ad=0.6715 pd=4.19 as=0.38405 ps=2.2 w=1.7 l=0.5
X2 X0 xs0_nand VGND VGND sky130_fd_pr__nfet_g5v0d10v5 ad=0.3239 pd=2.43 as=0.23462 ps=1.47 w=0.82 l=0.5
X3 xs0_s1 B0 xs0_s2 VGND sky130_fd_pr__nfet_g5v0d10v5 ad=0.2425 pd=1.47 as=0.2425 ps=1.47 w=0.97 l=0.5
X4 xs0_nand B0 VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 ad=0.23 pd=1.42 as=0.23 ps=1.42 w=0.92 l=0.5
X5 xs0_s3 EN xs0_nand VGND sky130_fd_pr__nfet_g5v0d10v5 ad=0.2425 pd=1.47 as=0.38315 ps=2.73 w=0.97 l=0.5
X6 xs0_nand EN VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 ad=0.23 pd=1.42 as=0.3634 ps=2.63 w=0.92 l=0.5
X7 VGND A0 xs0_s1 VGND sky130_fd_pr__nfet_g5v0d10v5 ad=0.23462 pd=1.47 as=0.2425 ps=1.47 w=0.97 l=0.5
X8 VPWR A0 xs0_nand VPWR sky130_fd_pr__pfet_g5v0d10v5 ad=0.38405 pd=2.2 as=0.23 ps=1.42 w=0.92 l=0.5
X9 xs0_s2 C0 xs0_s3 VGND sky130_fd_pr__nfet_g5v0d10v5 ad=0.2425 pd=1.47 as=0.2425 ps=1.47 w=0.97 l=0.5
X10 VPWR C1 xs1_nand VPWR sky130_fd_pr__pfet_g5v0d10v5 ad=0.23 pd=1.42 as=0.23 ps=1.42 w=0.92 l=0.5
X11 X1 xs1_nand VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 ad=0.6715 pd=4.19 as=0.38405 ps=2.2 w=1.7 l=0.5
X12 X1 xs1_nand VGND VGND sky130_fd_pr__nfet_g5v0d10v5 ad=0.3239 pd=2.43 as=0.23462 ps=1.47 w=0.82 l=0.5
X13 xs1_s1 B1 xs1_s2 VGND sky130_fd_pr__nfet_g5v0d10v5 ad=0.2425 pd=1.47 as=0.2425 ps=1.47 w=0.97 l=0.5
X14 xs1_nand B1 VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 ad=0.23 pd=1.42 as=0.23 ps=1.42 w=0.92 l=0.5
X15 xs1_s3 EN xs1_nand VGND sky130_fd_pr__nfet_g5v0d10v5 ad=0.2425 pd=1.47 as=0.38315 ps=2.73 w=0.97 l=0.5
X16 xs1_nand EN VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 ad=0.23 pd=1.42 as=0.3634 ps=2.63 w=0.92 l=0.5
X17 VGND A1 xs1_s1 VGND sky130_fd_pr__nfet_g5v0d10v5 ad=0.23462 pd=1.47 as=0.2425 ps=1.47 w=0.97 l=0.5
X18 VPWR A1 xs1_nand VPWR sky130_fd_pr__pfet_g5v0d10v5 ad=0.38405 pd=2.2 as=0.23 ps=1.42 w=0.92 l=0.5
X19 xs1_s2 C1 xs1_s3 VGND sky130_fd_pr__nfet_g5v0d10v5 ad=0.2425 pd=1.47 as=0.2425 ps=1.47 w=0.97 l=0.5
X20 VPWR C2 xs2_nand VPWR sky130_fd_pr__pfet_g5v0d10v5 ad=0.23 pd=1.42 as=0.23 ps=1.42 w=0.92 l=0.5
X21 X2 xs2_nand VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 ad=0.6715 pd=4.19 as=0.38405 ps=2.2 w=1.7 l=0.5
X22 X2 xs2_nand VGND VGND sky130_fd_pr__nfet_g5v0d10v5 ad=0.3239 pd=2.43 as=0.23462 ps=1.47 w=0.82 l=0.5
X23 xs2_s1 B2 xs2_s2 VGND sky130_fd_pr__nfet_g5v0d10v5 ad=0.2425 pd=1.47 as=0.2425 ps=1.47 w=0.97 l=0.5
X24 xs2_nand B2 VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 ad=0.23 pd=1.42 as=0.23 ps=1.42 w=0.92 l=0.5
X25 xs2_s3 EN xs2_nand VGND sky130_fd_pr__nfet_g5v0d10v5 ad=0.2425 pd=1.47 as=0.38315 ps=2.73 w=0.97 l=0.5
X26 xs2_nand EN VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 ad=0.23 pd=1.42 as=0.3634 ps=2.63 w=0.92 l=0.5
X27 VGND A2 xs2_s1 VGND sky130_fd_pr__nfet_g5v0d10v5 ad=0.23462 pd=1.47 as=0.2425 ps=1.47 w=0.97 l=0.5
X28 VPWR A2 xs2_nand VPWR sky130_fd_pr__pfet_g5v0d10v5 ad=0.38405 pd=2.2 as=0.23 ps=1.42 w=0.92 l=0.5
X29 xs2_s2 C2 xs2_s3 VGND sky130_fd_pr__nfet_g5v0d10v5 ad=0.2425 pd=1.47 as=0.2425 ps=1.47 w=0.97 l=0.5
X30 VPWR C3 xs3_nand VPWR sky130_fd_pr__pfet_g5v0d10v5 ad=0.23 pd=1.42 as=0.23 ps=1.42 w=0.92 l=0.5
X31 X3 xs3_nand VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 ad=0.6715 pd=4.19 as=0.38405 ps=2.2 w=1.7 l=0.5
X32 X3 xs3_nand VGND VGND sky130_fd_pr__nfet_g5v0d10v5 ad=0.3239 pd=2.43 as=0.23462 ps=1.47 w=0.82 l=0.5
X33 xs3_s1 B3 xs3_s2 VGND sky130_fd_pr__nfet_g5v0d10v5 ad=0.2425 pd=1.47 as=0.2425 ps=1.47 w=0.97 l=0.5
X34 xs3_nand B3 VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 ad=0.23 pd=1.42 as=0.23 ps=1.42 w=0.92 l=0.5
X35 xs3_s3 EN xs3_nand VGND sky130_fd_pr__nfet_g5v0d10v5 ad=0.2425 pd=1.47 as=0.38315 ps=2.73 w=0.97 l=0.5
X36 xs3_nand EN VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 ad=0.23 pd=1.42 as=0.3634 ps=2.63 w=0.92 l=0.5
X37 VGND A3 xs3_s1 VGND sky130_fd_pr__nfet_g5v0d10v5 ad=0.23462 pd=1.47 as=0.2425 ps=1.47 w=0.97 l=0.5
X38 VPWR A3 xs3_nand VPWR sky130_fd_pr__pfet_g5v0d10v5 ad=0.38405 pd=2.2 as=0.23 ps=1.42 w=0.92 l=0.5
X39 xs3_s2 C3 xs3_s3 VGND sky130_fd_pr__nfet_g5v0d10v5 ad=0.2425 pd=1.47 as=0.2425 ps=1.47 w=0.97 l=0.5
Cw0 A0 B0 1.6276e-16
Cw1 A0 VGND 2.5235e-16
Cw2 A0 VPWR 2.2907e-16
Cw3 A0 X0 1.699e-17
Cw4 A0 xs0_nand 1.5475e-16
Cw5 B0 C0 1.6276e-16
Cw6 B0 VGND 2.0914e-16
Cw7 B0 VPWR 2.1632e-16
Cw8 B0 X0 3.53e-18
Cw9 B0 xs0_nand 6.411e-17
Cw10 C0 EN 1.6276e-16
Cw11 C0 VGND 2.0794e-16
Cw12 C0 VPWR 2.1632e-16
Cw13 C0 X0 2.07e-18
Cw14 C0 xs0_nand 6.551e-17
Cw15 EN VGND 2.8439e-16
Cw16 EN VPWR 2.1519e-16
Cw17 EN X0 1.34e-18
Cw18 EN xs0_nand 1.7811e-16
Cw19 VGND VPWR 2.69261e-15
Cw20 VGND X0 2.1518e-16
Cw21 VGND xs0_nand 4.4401e-16
Cw22 VGND xs0_s1 1.85e-17
Cw23 VGND xs0_s2 1.682e-17
Cw24 VGND xs0_s3 1.631e-17
Cw25 VPWR X0 4.159e-17
Cw26 VPWR xs0_nand 4.6267e-16
Cw27 VPWR xs0_s1 1.31e-18
Cw28 VPWR xs0_s2 1.31e-18
Cw29 VPWR xs0_s3 1.31e-18
Cw30 X0 xs0_nand 1.3759e-16
Cw31 X0 xs0_s1 4.95e-18
Cw32 X0 xs0_s2 2.9e-18
Cw33 X0 xs0_s3 1.85e-18
Cw34 xs0_nand xs0_s1 2.56e-18
Cw35 xs0_nand xs0_s2 2.89e-18
Cw36 xs0_nand xs0_s3 4.61e-18
Cw37 A1 B1 1.6276e-16
Cw38 A1 VGND 2.5235e-16
Cw39 A1 VPWR 2.2907e-16
Cw40 A1 X1 1.699e-17
Cw41 A1 xs1_nand 1.5475e-16
Cw42 B1 C1 1.6276e-16
Cw43 B1 VGND 2.0914e-16
Cw44 B1 VPWR 2.1632e-16
Cw45 B1 X1 3.53e-18
Cw46 B1 xs1_nand 6.411e-17
Cw47 C1 EN 1.6276e-16
Cw48 C1 VGND 2.0794e-16
Cw49 C1 VPWR 2.1632e-16
Cw50 C1 X1 2.07e-18
Cw51 C1 xs1_nand 6.551e-17
Cw52 EN VGND 2.8439e-16
Cw53 EN VPWR 2.1519e-16
Cw54 EN X1 1.34e-18
Cw55 EN xs1_nand 1.7811e-16
Cw56 VGND VPWR 2.69261e-15
Cw57 VGND X1 2.1518e-16
Cw58 VGND xs1_nand 4.4401e-16
Cw59 VGND xs1_s1 1.85e-17
Cw60 VGND xs1_s2 1.682e-17
Cw61 VGND xs1_s3 1.631e-17
Cw62 VPWR X1 4.159e-17
Cw63 VPWR xs1_nand 4.6267e-16
Cw64 VPWR xs1_s1 1.31e-18
Cw65 VPWR xs1_s2 1.31e-18
Cw66 VPWR xs1_s3 1.31e-18
Cw67 X1 xs1_nand 1.3759e-16
Cw68 X1 xs1_s1 4.95e-18
Cw69 X1 xs1_s2 2.9e-18
Cw70 X1 xs1_s3 1.85e-18
Cw71 xs1_nand xs1_s1 2.56e-18
Cw72 xs1_nand xs1_s2 2.89e-18
Cw73 xs1_nand xs1_s3 4.61e-18
Cw74 A2 B2 1.6276e-16
Cw75 A2 VGND 2.5235e-16
Cw76 A2 VPWR 2.2907e-16
Cw77 A2 X2 1.699e-17
Cw78 A2 xs2_nand 1.5475e-16
Cw79 B2 C2 1.6276e-16
Cw80 B2 VGND 2.0914e-16
Cw81 B2 VPWR 2.1632e-16
Cw82 B2 X2 3.53e-18
Cw83 B2 xs2_nand 6.411e-17
Cw84 C2 EN 1.6276e-16
Cw85 C2 VGND 2.0794e-16
Cw86 C2 VPWR 2.1632e-16
Cw87 C2 X2 2.07e-18
Cw88 C2 xs2_nand 6.551e-17
Cw89 EN VGND 2.8439e-16
Cw90 EN VPWR 2.1519e-16
Cw91 EN X2 1.34e-18
Cw92 EN xs2_nand 1.7811e-16
Cw93 VGND VPWR 2.69261e-15
Cw94 VGND X2 2.1518e-16
Cw95 VGND xs2_nand 4.4401e-16
Cw96 VGND xs2_s1 1.85e-17
Cw97 VGND xs2_s2 1.682e-17
Cw98 VGND xs2_s3 1.631e-17
Cw99 VPWR X2 4.159e-17
Cw100 VPWR xs2_nand 4.6267e-16
Cw101 VPWR xs2_s1 1.31e-18
Cw102 VPWR xs2_s2 1.31e-18
Cw103 VPWR xs2_s3 1.31e-18
Cw104 X2 xs2_nand 1.3759e-16
Cw105 X2 xs2_s1 4.95e-18
Cw106 X2 xs2_s2 2.9e-18
Cw107 X2 xs2_s3 1.85e-18
Cw108 xs2_nand xs2_s1 2.56e-18
Cw109 xs2_nand xs2_s2 2.89e-18
Cw110 xs2_nand xs2_s3 4.61e-18
Cw111 A3 B3 1.6276e-16
Cw112 A3 VGND 2.5235e-16
Cw113 A3 VPWR 2.2907e-16
Cw114 A3 X3 1.699e-17
Cw115 A3 xs3_nand 1.5475e-16
Cw116 B3 C3 1.6276e-16
Cw117 B3 VGND 2.0914e-16
Cw118 B3 VPWR 2.1632e-16
Cw119 B3 X3 3.53e-18
Cw120 B3 xs3_nand 6.411e-17
Cw121 C3 EN 1.6276e-16
Cw122 C3 VGND 2.0794e-16
Cw123 C3 VPWR 2.1632e-16
Cw124 C3 X3 2.07e-18
Cw125 C3 xs3_nand 6.551e-17
Cw126 EN VGND 2.8439e-16
Cw127 EN VPWR 2.1519e-16
Cw128 EN X3 1.34e-18
Cw129 EN xs3_nand 1.7811e-16
Cw130 VGND VPWR 2.69261e-15
Cw131 VGND X3 2.1518e-16
Cw132 VGND xs3_nand 4.4401e-16
Cw133 VGND xs3_s1 1.85e-17
Cw134 VGND xs3_s2 1.682e-17
Cw135 VGND xs3_s3 1.631e-17
Cw136 VPWR X3 4.159e-17
Cw137 VPWR xs3_nand 4.6267e-16
Cw138 VPWR xs3_s1 1.31e-18
Cw139 VPWR xs3_s2 1.31e-18
Cw140 VPWR xs3_s3 1.31e-18
Cw141 X3 xs3_nand 1.3759e-16
Cw142 X3 xs3_s1 4.95e-18
Cw143 X3 xs3_s2 2.9e-18
Cw144 X3 xs3_s3 1.85e-18
Cw145 xs3_nand xs3_s1 2.56e-18
Cw146 xs3_nand xs3_s2 2.89e-18
Cw147 xs3_nand xs3_s3 4.61e-18
Cw148 EN VGND 9e-16
Cw149 EN VPWR 6e-16
.ends chox_and4a_tile4
