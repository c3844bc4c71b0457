* matching: each channel driven alone at the 500 kHz baseband, sequences held at +1, 1 MHz mode
.include ../netlist/skamix.spice
.include fixture.spice
.include dut.spice

.param fast=1 slo=1 shi=1 acin=1
.param drive0=0 drive1=0 drive2=0 drive3=0 drive4=0 drive5=0 drive6=0 drive7=0

.control
set wr_singlescale
set wr_vecnames
alterparam drive0=1
reset
ac lin 1 500k 500k
let h = v(outp)-v(outn)
wrdata matching_0.txt h
alterparam drive0=0
alterparam drive1=1
reset
ac lin 1 500k 500k
let h = v(outp)-v(outn)
wrdata matching_1.txt h
alterparam drive1=0
alterparam drive2=1
reset
ac lin 1 500k 500k
let h = v(outp)-v(outn)
wrdata matching_2.txt h
alterparam drive2=0
alterparam drive3=1
reset
ac lin 1 500k 500k
let h = v(outp)-v(outn)
wrdata matching_3.txt h
alterparam drive3=0
alterparam drive4=1
reset
ac lin 1 500k 500k
let h = v(outp)-v(outn)
wrdata matching_4.txt h
alterparam drive4=0
alterparam drive5=1
reset
ac lin 1 500k 500k
let h = v(outp)-v(outn)
wrdata matching_5.txt h
alterparam drive5=0
alterparam drive6=1
reset
ac lin 1 500k 500k
let h = v(outp)-v(outn)
wrdata matching_6.txt h
alterparam drive6=0
alterparam drive7=1
reset
ac lin 1 500k 500k
let h = v(outp)-v(outn)
wrdata matching_7.txt h
.endc
