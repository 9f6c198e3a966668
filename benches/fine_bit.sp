* fine_bit: each drawn bit's phase step at 2.45 GHz between 70 ohm ports
.include spice/ind_q12.spice
.include spice/island_pw2dn.spice
.include spice/fine_bit.spice

* BOTH BITS, EACH BETWEEN 70 OHM PORTS
* The gate pins as sw_driver's outputs drive them, at VDD or 0 (the gate resistors are in the core).
* Bit 0 first: bypass on (ENB at VDD), shunt off (EN at 0).
Vdd vdd 0 dc {vdd}
Ven en 0 dc 0
Venb enb 0 dc {vdd}
V11 s11 0 dc 0 ac 1
R11s s11 p11 70
X11 p11 n11 en enb vdd 0 fine_bit11
R11l n11 0 70
V22 s22 0 dc 0 ac 1
R22s s22 p22 70
X22 p22 n22 en enb vdd 0 fine_bit22
R22l n22 0 70

.control
* BIT 0, then BIT 1: shunt on, bypass off (plots op1, ac1, then op2, ac2)
op
ac lin 1 2.45e9 2.45e9
let vsup = op1.v(vdd)
alter ven dc = $&vsup
alter venb dc = 0
op
ac lin 1 2.45e9 2.45e9
* the step is the phase that bit 1 adds: S21 of bit 0 over S21 of bit 1, with S21 = 2 v(n)
let step11 = 180 / pi * ph(ac1.v(n11) / ac2.v(n11))
let step22 = 180 / pi * ph(ac1.v(n22) / ac2.v(n22))
let dev11 = abs(step11 - 11.25)
let dev22 = abs(step22 - 22.5)
let il0_11 = -20 * log10(mag(2 * ac1.v(n11)))
let il1_11 = -20 * log10(mag(2 * ac2.v(n11)))
let il0_22 = -20 * log10(mag(2 * ac1.v(n22)))
let il1_22 = -20 * log10(mag(2 * ac2.v(n22)))
* every switch gate against its rail in both states (a failed operating point would not show)
let e0 = vecmax(abs(op1.v(vdd) - op1.v(x11.xc.g1))) + vecmax(abs(op1.v(x11.xc.g2)))
let e0 = e0 + vecmax(abs(op1.v(vdd) - op1.v(x22.xc.g1))) + vecmax(abs(op1.v(x22.xc.g2)))
let e1 = vecmax(abs(op2.v(x11.xc.g1))) + vecmax(abs(op1.v(vdd) - op2.v(x11.xc.g2)))
let e1 = e1 + vecmax(abs(op2.v(x22.xc.g1))) + vecmax(abs(op1.v(vdd) - op2.v(x22.xc.g2)))
let gate_err = e0 + e1
echo "f11_step_deg = $&step11"
echo "f11_dev_deg = $&dev11"
echo "f11_il0_db = $&il0_11"
echo "f11_il1_db = $&il1_11"
echo "f22_step_deg = $&step22"
echo "f22_dev_deg = $&dev22"
echo "f22_il0_db = $&il0_22"
echo "f22_il1_db = $&il1_22"
echo "gate_error_v = $&gate_err"
.endc
.end
