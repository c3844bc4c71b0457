* running_1m: 5.1 MHz at 100 mVpp on all eight channels, 5 MHz sequences running, 1 MHz mode
.include ../netlist/skamix.spice
.include fixture.spice
.include dut.spice

.param fast=1 fin=5.1meg a=25m
.param amp0=a amp1=a amp2=a amp3=a amp4=a amp5=a amp6=a amp7=a

.control
set wr_singlescale
set wr_vecnames
save outp outn

* At 2 ns the THD reads within 0.15 dB of a 0.5 ns run, at 30 percent less CPU time than 1 ns.
tran 0.2n 16u 0 2n
wrdata running.txt v(outp) v(outn)
.endc
