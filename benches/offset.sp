* offset: inputs at common mode, 5 MHz sequences running, mean differential output, both modes
.include ../netlist/skamix.spice
.include fixture.spice
.include dut.spice

.control
set wr_singlescale
set wr_vecnames
save outp outn

* A mean needs no fine step: 4 ns moves it by under 1 uV against 1 ns, at 57 percent of the CPU time.
* Each record is one microsecond past its mode's settle.
tran 0.2n 2u 0 4n
wrdata offset_1.txt v(outp) v(outn)
alterparam fast=0
reset
tran 0.2n 3u 0 4n
wrdata offset_0.txt v(outp) v(outn)
.endc
