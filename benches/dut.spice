* the beamformer as the benches see it

xdut inp0 inp1 inp2 inp3 inp4 inp5 inp6 inp7 inn0 inn1 inn2 inn3 inn4 inn5 inn6 inn7
+ seq0 seq1 seq2 seq3 seq4 seq5 seq6 seq7 mode ibias vcm outp outn vdd 0 skamix

* A mismatch sample of the offset bench found no operating point by gmin or source stepping once
* every leaf was extracted, so the outputs and summing nodes start at their levels.
.nodeset v(outp)=0.6 v(outn)=0.6 v(xdut.xcore.sump)=0.32 v(xdut.xcore.sumn)=0.32
