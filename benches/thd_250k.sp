* thd_250k: 100 kHz on all eight channels, sequences held at +1, input set for 0.8 Vpp out
.include ../netlist/skamix.spice
.include fixture.spice
.include dut.spice

.param fast=0 fin=100k slo=1 shi=1 acin=1 a=10m
.param amp0=a amp1=a amp2=a amp3=a amp4=a amp5=a amp6=a amp7=a

.control
set wr_singlescale
set wr_vecnames
ac lin 1 100k 100k
let gain = mag(v(outp)-v(outn))
let level = 0.2/gain
print gain
alterparam a = $&level
reset
save outp outn
tran 5n 40u 0 20n
wrdata thd.txt v(outp) v(outn)
.endc
