* core_loop: loop gain of the drawn ota and cmfb alone, broken at the ota outputs with the feedback
* network, the eight input resistors and the adc load in place, each mode
.param fast=1 vin=1 iin=0 sn=-1

* supply, mode and references
vdd vdd 0 {vdd}
vmode modesrc 0 {fast*vdd}
rmode modesrc mode 50
vref vcmsrc 0 0.6
rvcm vcmsrc vcm 1k

* bias lines: bench currents into diodes sized as in the bias block, at its branch currents
itail vbpt 0 {20u*(1+fast)}
xtail vbpt vbpt vdd vdd sg13_lv_pmos w=64u l=4u ng=8
isource vbps 0 {21u*(1+fast)}
xsource vbps vbps vdd vdd sg13_lv_pmos w=60u l=6u ng=6
iload vbpo 0 20u
xload vbpo vbpo vdd vdd sg13_lv_pmos w=240u l=4u ng=30
isink vdd vbn {14u*(1+fast)}
xsink vbn vbn 0 0 sg13_lv_nmos w=30u l=3.4u ng=6
icascode vdd vbnc 7u
xcascode vbnc vbnc 0 0 sg13_lv_nmos w=0.5u l=0.5u ng=1

* the drawn cells
xota sump sumn otap otan cmc vbpt vbps vbpo vbn vbnc mode vdd 0 ota
xcm outp outn vcm cmc vbn vdd 0 cmfb

* feedback network at its drawn values; the slow-mode bank is tied in directly, because its
* switches sit at the summing nodes and add less than 0.1 degree here
xr2p outp sumn 0 rsil w=1e-6 l=1747e-6 m=1 b=0
xr2n outn sump 0 rsil w=1e-6 l=1747e-6 m=1 b=0
xc1a sump sumn cap_cmim w=40e-6 l=50e-6 m={8+30*(1-fast)}
xc1b sumn sump cap_cmim w=40e-6 l=50e-6 m={8+30*(1-fast)}

* eight input resistors a side, each from its 500 ohm source at 0.3 V
vin_cm incm 0 0.3
rsrcp incm inp 62.5
rsrcn incm inn 62.5
xr1p inp sump 0 rsil w=1e-6 l=1004e-6 m=8 b=0
xr1n inn sumn 0 rsil w=1e-6 l=1004e-6 m=8 b=0

* adc sampling capacitors, 2 pF each
xadcp outp 0 cap_cmim w=36.5e-6 l=36.5e-6 m=1
xadcn outn 0 cap_cmim w=36.5e-6 l=36.5e-6 m=1

* double injection: series voltage, then shunt current; sn = -1 differential, +1 common mode
vinjp outp otap dc 0 ac {vin*0.5}
vinjn outn otan dc 0 ac {vin*0.5*sn}
iinjp 0 outp dc 0 ac {iin*0.5}
iinjn 0 outn dc 0 ac {iin*0.5*sn}

.control
set wr_singlescale
set wr_vecnames
foreach mode 1 0
  alterparam fast=$mode
  alterparam sn=-1
  alterparam vin=1
  alterparam iin=0
  reset
  ac dec 20 100 1g
  let tv = -(v(otap)-v(otan))/(v(outp)-v(outn))
  wrdata loop_dm_{$mode}_v.txt tv
  alterparam vin=0
  alterparam iin=1
  reset
  ac dec 20 100 1g
  let ti = (i(vinjp)-i(vinjn))/(1-(i(vinjp)-i(vinjn)))
  wrdata loop_dm_{$mode}_i.txt ti
  alterparam sn=1
  alterparam vin=1
  alterparam iin=0
  reset
  ac dec 20 100 1g
  let tv = -(v(otap)+v(otan))/(v(outp)+v(outn))
  wrdata loop_cm_{$mode}_v.txt tv
  alterparam vin=0
  alterparam iin=1
  reset
  ac dec 20 100 1g
  let ti = (i(vinjp)+i(vinjn))/(1-(i(vinjp)+i(vinjn)))
  wrdata loop_cm_{$mode}_i.txt ti
end
.endc
