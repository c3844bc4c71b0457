* beam: steered plane-wave echo, 5.5 MHz at 50 mVpp, channel k and its sequence 4k steps late
.include ../netlist/skamix.spice
.include fixture.spice
.include dut.spice

.param step=5n a=12.5m
.param amp0=a amp1=a amp2=a amp3=a amp4=a amp5=a amp6=a amp7=a
.param sd0=0 sd1={4*step} sd2={8*step} sd3={12*step} sd4={16*step} sd5={20*step} sd6={24*step} sd7={28*step}
.param ph0=0 ph1={-360*fin*4*step} ph2={-360*fin*8*step} ph3={-360*fin*12*step} ph4={-360*fin*16*step}
+ ph5={-360*fin*20*step} ph6={-360*fin*24*step} ph7={-360*fin*28*step}

.control
set wr_singlescale
set wr_vecnames
save outp outn
tran 0.2n 4u 0 1n
wrdata beam.txt v(outp) v(outn)
.endc
