* the top level with its loop opened at the ota outputs: the ota drives oop and oon, the network
* side (feedback resistors, cmfb sense, adc load) stays on outp and outn

.subckt skamix_open inp0 inp1 inp2 inp3 inp4 inp5 inp6 inp7 inn0 inn1 inn2 inn3 inn4 inn5 inn6 inn7
+ seq0 seq1 seq2 seq3 seq4 seq5 seq6 seq7 mode ibias vcm outp outn vdd vss oop oon
xch0 inp0 inn0 seq0 sump sumn vdd vss commutator
xch1 inp1 inn1 seq1 sump sumn vdd vss commutator
xch2 inp2 inn2 seq2 sump sumn vdd vss commutator
xch3 inp3 inn3 seq3 sump sumn vdd vss commutator
xch4 inp4 inn4 seq4 sump sumn vdd vss commutator
xch5 inp5 inn5 seq5 sump sumn vdd vss commutator
xch6 inp6 inn6 seq6 sump sumn vdd vss commutator
xch7 inp7 inn7 seq7 sump sumn vdd vss commutator
xfb outp outn sump sumn mode vdd vss fbnet
xota sump sumn oop oon cmc vbpt vbps vbpo vbn vbnc mode vdd vss ota
xcm outp outn vcm cmc vbn vdd vss cmfb
xbias ibias mode vbpt vbps vbpo vbn vbnc vdd vss bias
.ends skamix_open

xdut inp0 inp1 inp2 inp3 inp4 inp5 inp6 inp7 inn0 inn1 inn2 inn3 inn4 inn5 inn6 inn7
+ seq0 seq1 seq2 seq3 seq4 seq5 seq6 seq7 mode ibias vcm outp outn vdd 0 oop oon skamix_open

* double injection: series voltage, then shunt current; sn = -1 differential, +1 common mode
vinjp outp oop dc 0 ac {vin*0.5}
vinjn outn oon dc 0 ac {vin*0.5*sn}
iinjp 0 outp dc 0 ac {iin*0.5}
iinjn 0 outn dc 0 ac {iin*0.5*sn}
