.subckt chox_and4a A B C D X VPWR VGND

* INPUT LAGS
* Each input is followed by two first-order lags on 1 pF nodes, one for each
* edge. The lags are driven by currents, so the pins carry none.
Ba_rise VGND a_rise I = 1p * (v(A) - v(a_rise)) / {tau_rise_a}
Ba_fall VGND a_fall I = 1p * (v(A) - v(a_fall)) / {tau_fall_a}
Bb_rise VGND b_rise I = 1p * (v(B) - v(b_rise)) / {tau_rise_b}
Bb_fall VGND b_fall I = 1p * (v(B) - v(b_fall)) / {tau_fall_b}
Bc_rise VGND c_rise I = 1p * (v(C) - v(c_rise)) / {tau_rise_c}
Bc_fall VGND c_fall I = 1p * (v(C) - v(c_fall)) / {tau_fall_c}
Bd_rise VGND d_rise I = 1p * (v(D) - v(d_rise)) / {tau_rise_d}
Bd_fall VGND d_fall I = 1p * (v(D) - v(d_fall)) / {tau_fall_d}
Ca_rise a_rise VGND 1p
Ca_fall a_fall VGND 1p
Cb_rise b_rise VGND 1p
Cb_fall b_fall VGND 1p
Cc_rise c_rise VGND 1p
Cc_fall c_fall VGND 1p
Cd_rise d_rise VGND 1p
Cd_fall d_fall VGND 1p

* AND OF THE LAGGED INPUTS
* An input above its rising lag is rising, so that lag stands for it. Settled,
* both lags equal the input and the choice makes no difference.
Ba_late a_late VGND V = v(A) > v(a_rise) ? v(a_rise) : v(a_fall)
Bb_late b_late VGND V = v(B) > v(b_rise) ? v(b_rise) : v(b_fall)
Bc_late c_late VGND V = v(C) > v(c_rise) ? v(c_rise) : v(c_fall)
Bd_late d_late VGND V = v(D) > v(d_rise) ? v(d_rise) : v(d_fall)
Bx X VGND V = min(min(v(a_late), v(b_late)), min(v(c_late), v(d_late)))

* PINS AND SUPPLY
Cpin_a A VGND {cin_a}
Cpin_b B VGND {cin_b}
Cpin_c C VGND {cin_c}
Cpin_d D VGND {cin_d}
Rleak VPWR VGND {leak}
.ends chox_and4a
