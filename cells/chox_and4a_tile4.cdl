.SUBCKT chox_and4a_tile4 A0 B0 C0 A1 B1 C1 A2 B2 C2 A3 B3 C3 EN X0 X1 X2 X3 VPWR VGND
* FOUR ABUTTED SLICES, EN ON THE D PIN OF EACH
XS0 A0 B0 C0 EN X0 VPWR VGND chox_and4a
XS1 A1 B1 C1 EN X1 VPWR VGND chox_and4a
XS2 A2 B2 C2 EN X2 VPWR VGND chox_and4a
XS3 A3 B3 C3 EN X3 VPWR VGND chox_and4a
.ENDS chox_and4a_tile4
