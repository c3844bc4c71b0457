* loop_250k: differential and common-mode loop gain by double injection at the ota outputs,
* feedback network loaded, in both switch positions
.include ../netlist/skamix.spice
.include fixture.spice
.include open_loop.spice

.param fast=0 vin=1 iin=0 sn=-1 slo=1 shi=1

.control
set wr_singlescale
set wr_vecnames
alterparam slo=1
alterparam shi=1
alterparam sn=-1
alterparam vin=1
alterparam iin=0
reset
ac dec 20 100 1g
let tv = -(v(oop)-v(oon))/(v(outp)-v(outn))
wrdata loop_dm_1_v.txt tv
alterparam vin=0
alterparam iin=1
reset
ac dec 20 100 1g
let ti = (i(vinjp)-i(vinjn))/(1-(i(vinjp)-i(vinjn)))
wrdata loop_dm_1_i.txt ti
alterparam sn=1
alterparam vin=1
alterparam iin=0
reset
ac dec 20 100 1g
let tv = -(v(oop)+v(oon))/(v(outp)+v(outn))
wrdata loop_cm_1_v.txt tv
alterparam vin=0
alterparam iin=1
reset
ac dec 20 100 1g
let ti = (i(vinjp)+i(vinjn))/(1-(i(vinjp)+i(vinjn)))
wrdata loop_cm_1_i.txt ti
alterparam slo=0
alterparam shi=0
alterparam sn=-1
alterparam vin=1
alterparam iin=0
reset
ac dec 20 100 1g
let tv = -(v(oop)-v(oon))/(v(outp)-v(outn))
wrdata loop_dm_0_v.txt tv
alterparam vin=0
alterparam iin=1
reset
ac dec 20 100 1g
let ti = (i(vinjp)-i(vinjn))/(1-(i(vinjp)-i(vinjn)))
wrdata loop_dm_0_i.txt ti
alterparam sn=1
alterparam vin=1
alterparam iin=0
reset
ac dec 20 100 1g
let tv = -(v(oop)+v(oon))/(v(outp)+v(outn))
wrdata loop_cm_0_v.txt tv
alterparam vin=0
alterparam iin=1
reset
ac dec 20 100 1g
let ti = (i(vinjp)+i(vinjn))/(1-(i(vinjp)+i(vinjn)))
wrdata loop_cm_0_i.txt ti
.endc
