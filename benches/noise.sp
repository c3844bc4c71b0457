* noise: .noise in both frozen switch states, 1 MHz mode, inputs at common mode through 500 ohm
.include ../netlist/skamix.spice
.include fixture.spice
.include dut.spice

.param slo=1 shi=1

.control
set wr_singlescale
set wr_vecnames
noise v(outp,outn) v.xin0.vp dec 40 1k 1meg 1
setplot noise1
wrdata noise_1.txt onoise_spectrum
setplot noise2
print all > noise_parts_1.txt
alterparam slo=0
alterparam shi=0
reset
noise v(outp,outn) v.xin0.vp dec 40 1k 1meg 1
setplot noise3
wrdata noise_0.txt onoise_spectrum
setplot noise4
print all > noise_parts_0.txt
.endc
