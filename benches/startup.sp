* startup: supply and bias reference ramped from zero in 1 us, sequences held, each mode
.include ../netlist/skamix.spice
.include fixture.spice
.include dut.spice

.param rise=1 slo=0 shi=0

.control
set wr_singlescale
set wr_vecnames
save outp outn
tran 10n 25u 0 20n uic
wrdata startup_1.txt v(outp) v(outn)
alterparam fast=0
reset
tran 10n 25u 0 20n uic
wrdata startup_0.txt v(outp) v(outn)
.endc
