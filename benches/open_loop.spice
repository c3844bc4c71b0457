* the core with its loop opened between the ota outputs (oop, oon) and the network side (outp, outn)

xdut inp0 inp1 inp2 inp3 inp4 inp5 inp6 inp7 inn0 inn1 inn2 inn3 inn4 inn5 inn6 inn7
+ seq0 seq1 seq2 seq3 seq4 seq5 seq6 seq7 mode ibias vcm outp outn vdd 0 oop oon skamix_core

* double injection: series voltage, then shunt current; sn = -1 differential, +1 common mode
vinjp outp oop dc 0 ac {vin*0.5}
vinjn outn oon dc 0 ac {vin*0.5*sn}
iinjp 0 outp dc 0 ac {iin*0.5}
iinjn 0 outn dc 0 ac {iin*0.5*sn}

* With the bias block and the feedback network both extracted, the operating point at ss_cold
* found no start by gmin or source stepping, so the outputs and summing nodes start at their levels.
.nodeset v(outp)=0.6 v(outn)=0.6 v(xdut.sump)=0.32 v(xdut.sumn)=0.32
