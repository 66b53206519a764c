* chox_and4a with a 1.8 V device
.subckt chox_and4a A B C D X VPWR VGND
X0 X nand VGND VGND sky130_fd_pr__nfet_01v8 w=0.77 l=0.5
.ends chox_and4a
