* offset: inputs at common mode, 5 MHz sequences running, mean differential output, both modes
.include ../netlist/skamix.spice
.include fixture.spice
.include dut.spice

.control
set wr_singlescale
set wr_vecnames
save outp outn
tran 0.2n 4u 0 1n
wrdata offset_1.txt v(outp) v(outn)
alterparam fast=0
reset
tran 0.2n 4u 0 1n
wrdata offset_0.txt v(outp) v(outn)
.endc
