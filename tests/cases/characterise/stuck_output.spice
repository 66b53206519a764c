* chox_and4a stand-in whose output is held low, so no delay can be measured
.subckt chox_and4a A B C D X VPWR VGND
CA A VGND 2f
CB B VGND 2f
CC C VGND 2f
CD D VGND 2f
RX X VGND 1k
RS VPWR VGND 1e12
.ends chox_and4a
