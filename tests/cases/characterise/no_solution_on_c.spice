* chox_and4a stand-in with a behavioural AND and a node that has no solution while C is below half the supply
.subckt chox_and4a A B C D X VPWR VGND
BAND and VGND V = V(VPWR) / ((1 + exp(20 * (V(VPWR) / 2 - V(A)))) * (1 + exp(20 * (V(VPWR) / 2 - V(B))))
+ * (1 + exp(20 * (V(VPWR) / 2 - V(C)))) * (1 + exp(20 * (V(VPWR) / 2 - V(D)))))
RAND and X 1k
RLOOP loop VGND 1k
BLOOP loop VGND V = V(C) < V(VPWR) / 2 ? (V(loop) > 1 ? 0 : 2) : 0
RS VPWR VGND 1e12
.ends chox_and4a
