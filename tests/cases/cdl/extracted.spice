* inverter in the style of Magic's extraction, with scale suffixes on X1 and R1
.subckt inv A Y VPWR VGND
X0 Y A.t0 VGND VGND sky130_fd_pr__nfet_g5v0d10v5 ad=0.30415 pd=2.33 as=0.28532 ps=1.74 w=0.77 l=0.5
X1 Y A.t1 VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 ad=0.6636p pd=4.15u
+ as=0.3675p ps=2.18u w=1.68u l=500n
Cw0 A VGND 2.1203e-16
Cw1 Y VGND 0.47959f
Cw2 A Y 21.74e-18
R0 A A.n0 14.0409
R1 A.n0 A.t0 0.263825k
R2 A.n0 A.t1 280.377
.ends inv
