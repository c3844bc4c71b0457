* power: supply and bias reference power with 5 MHz sequences running, each mode
.include ../netlist/skamix.spice
.include fixture.spice
.include dut.spice

.control
set wr_singlescale
set wr_vecnames
save vdd i(vdd)
tran 0.2n 3u 0 1n
let supply = -v(vdd)*i(vdd)
wrdata power_1.txt supply
alterparam fast=0
reset
tran 0.2n 3u 0 1n
let supply = -v(vdd)*i(vdd)
wrdata power_0.txt supply
.endc
