* summation: 5.5 MHz at 50 mVpp on channel 0 alone, then on all eight in phase, 5 MHz sequences
.include ../netlist/skamix.spice
.include fixture.spice
.include dut.spice

.param a=12.5m rest=0
.param amp0=a amp1={a*rest} amp2={a*rest} amp3={a*rest} amp4={a*rest} amp5={a*rest} amp6={a*rest} amp7={a*rest}

.control
set wr_singlescale
set wr_vecnames
save outp outn
tran 0.2n 4u 0 1n
wrdata summation_1.txt v(outp) v(outn)
alterparam rest=1
reset
tran 0.2n 4u 0 1n
wrdata summation_8.txt v(outp) v(outn)
.endc
