* chox_and4a stand-in with a device of two fingers
.subckt chox_and4a A B C D X VPWR VGND
X7 VGND A s1 VGND sky130_fd_pr__nfet_g5v0d10v5 ad=0.29 pd=1.74 as=0.31 ps=1.74 w=1.24 l=0.5 nf=2
.ends chox_and4a
