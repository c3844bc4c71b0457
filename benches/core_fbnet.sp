* core_fbnet: the drawn feedback network alone, capacitance across the summing nodes at 100 kHz in
* each mode and the ratio of the 250 kHz mode's to the 1 MHz mode's
.param fast=1

vdd vdd 0 {vdd}
vmode modesrc 0 {fast*vdd}
rmode modesrc mode 50

* outputs held at the output common mode, summing nodes at the ota's 0.32 V with 1 V differential
voutp outp 0 0.6
voutn outn 0 0.6
vsump sump 0 dc 0.32 ac 0.5
vsumn sumn 0 dc 0.32 ac 0.5 180

xdut outp outn sump sumn mode vdd 0 fbnet

* The differential admittance is 1/R2 + j 2 w C, with C the capacitance between the two summing
* nodes and half of each node's own load; the real part is R2's and is left out.
.control
alterparam fast=1
reset
ac lin 1 100k 100k
let y = -(i(vsump) - i(vsumn))
let c_1m_pf = imag(y) / (2 * 2 * pi * 100k) * 1e12
echo "c_1m_pf = $&c_1m_pf"
set fast_pf = "$&c_1m_pf"
alterparam fast=0
reset
ac lin 1 100k 100k
let y = -(i(vsump) - i(vsumn))
let c_250k_pf = imag(y) / (2 * 2 * pi * 100k) * 1e12
echo "c_250k_pf = $&c_250k_pf"
let cap_ratio = c_250k_pf / $fast_pf
echo "cap_ratio = $&cap_ratio"
.endc
