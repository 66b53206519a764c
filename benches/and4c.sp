chox_and4c delay, edge balance, sleep current and input capacitance

* SUPPLIES AND INPUT RAMPS
* Each arc has an instance of its own, whose transient starts from the
* operating point of the arc's first input state. A stack node above an off
* device keeps charging long after its input falls, so an arc taken after a
* short history would look fast.
Vpwr pwr 0 {vdd}
Vsleep sleep_pwr 0 {vdd}
Vrise rise 0 PWL(0 0 1n 0 1.5n {vdd})
Vfall fall 0 PWL(0 {vdd} 1n {vdd} 1.5n 0)

* RISING INPUT, OTHERS HIGH
Vsense_a rise in_a 0
Vsense_b rise in_b 0
Vsense_c rise in_c 0
Vsense_d rise in_d 0
xdut_rise_a in_a pwr pwr pwr x_rise_a pwr 0 chox_and4c
xdut_rise_b pwr in_b pwr pwr x_rise_b pwr 0 chox_and4c
xdut_rise_c pwr pwr in_c pwr x_rise_c pwr 0 chox_and4c
xdut_rise_d pwr pwr pwr in_d x_rise_d pwr 0 chox_and4c
Cload_rise_a x_rise_a 0 10f
Cload_rise_b x_rise_b 0 10f
Cload_rise_c x_rise_c 0 10f
Cload_rise_d x_rise_d 0 10f

* FALLING INPUT, OTHERS HIGH
xdut_fall_a fall pwr pwr pwr x_fall_a pwr 0 chox_and4c
xdut_fall_b pwr fall pwr pwr x_fall_b pwr 0 chox_and4c
xdut_fall_c pwr pwr fall pwr x_fall_c pwr 0 chox_and4c
xdut_fall_d pwr pwr pwr fall x_fall_d pwr 0 chox_and4c
Cload_fall_a x_fall_a 0 10f
Cload_fall_b x_fall_b 0 10f
Cload_fall_c x_fall_c 0 10f
Cload_fall_d x_fall_d 0 10f

* SLEEP, EVERY INPUT LOW, OWN SUPPLY
xdut_sleep 0 0 0 0 x_sleep sleep_pwr 0 chox_and4c

.control
* The markers are for the project's own runner, which reads figures only
* between them.
op
let sleep_pa = -i(vsleep) * 1e12
echo "@@ figures begin"
echo "sleep_pa = $&sleep_pa"
echo "@@ figures end"

* The print step only sets the first time step, a hundredth of it, while the
* largest step stays at 2 ps. A first step of 20 fs let the D input's sense
* source fail to converge at ff, 5.5 V, with abstol = 1e-16.
tran 20p 6n 0 2p
let half = v(pwr)[0] / 2
meas tran tpd_rise_a trig v(rise) val=$&half rise=1 targ v(x_rise_a) val=$&half rise=1
meas tran tpd_rise_b trig v(rise) val=$&half rise=1 targ v(x_rise_b) val=$&half rise=1
meas tran tpd_rise_c trig v(rise) val=$&half rise=1 targ v(x_rise_c) val=$&half rise=1
meas tran tpd_rise_d trig v(rise) val=$&half rise=1 targ v(x_rise_d) val=$&half rise=1
meas tran tpd_fall_a trig v(fall) val=$&half fall=1 targ v(x_fall_a) val=$&half fall=1
meas tran tpd_fall_b trig v(fall) val=$&half fall=1 targ v(x_fall_b) val=$&half fall=1
meas tran tpd_fall_c trig v(fall) val=$&half fall=1 targ v(x_fall_c) val=$&half fall=1
meas tran tpd_fall_d trig v(fall) val=$&half fall=1 targ v(x_fall_d) val=$&half fall=1
meas tran charge_a integ i(vsense_a) from=0 to=6n
meas tran charge_b integ i(vsense_b) from=0 to=6n
meas tran charge_c integ i(vsense_c) from=0 to=6n
meas tran charge_d integ i(vsense_d) from=0 to=6n

compose delays values $&tpd_rise_a $&tpd_rise_b $&tpd_rise_c $&tpd_rise_d $&tpd_fall_a $&tpd_fall_b $&tpd_fall_c $&tpd_fall_d
compose charges values $&charge_a $&charge_b $&charge_c $&charge_d
let tpd_ns = vecmax(delays) * 1e9
let tpd_late_ns = tpd_rise_d * 1e9
let rise_fall_ratio = tpd_rise_d / tpd_fall_d
let cin_ff = vecmax(charges) / (2 * half) * 1e15
echo "@@ figures begin"
echo "tpd_ns = $&tpd_ns"
echo "tpd_late_ns = $&tpd_late_ns"
echo "rise_fall_ratio = $&rise_fall_ratio"
echo "cin_ff = $&cin_ff"
echo "@@ figures end"
quit
.endc
.end
