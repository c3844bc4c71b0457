* response: small-signal transfer of all eight channels in phase, frozen at +1, each mode
.include ../netlist/skamix.spice
.include fixture.spice
.include dut.spice

.param slo=1 shi=1 acin=1

.control
set wr_singlescale
set wr_vecnames
ac dec 40 1k 20meg
let h = v(outp)-v(outn)
wrdata response_1.txt h
alterparam fast=0
reset
ac dec 40 1k 20meg
let h = v(outp)-v(outn)
wrdata response_0.txt h
.endc
