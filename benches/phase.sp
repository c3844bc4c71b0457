* phase: channel 0 at 5.5 MHz and 100 mVpp, its 5 MHz sequence moved by one 5 ns step
.include ../netlist/skamix.spice
.include fixture.spice
.include dut.spice

.param amp0=25m

.control
set wr_singlescale
set wr_vecnames
save outp outn
tran 0.2n 4u 0 1n
wrdata phase_0.txt v(outp) v(outn)
alterparam sd0=5n
reset
tran 0.2n 4u 0 1n
wrdata phase_1.txt v(outp) v(outn)
.endc
