* skamix behavioural model with the ports of the top level
* the card skamix_fit holds the parameters fitted at one corner (skamix_meas.model writes it)

.subckt skamix_model inp0 inp1 inp2 inp3 inp4 inp5 inp6 inp7 inn0 inn1 inn2 inn3 inn4 inn5 inn6 inn7
+ seq0 seq1 seq2 seq3 seq4 seq5 seq6 seq7 mode ibias vcm outp outn vdd vss
nva inp0 inp1 inp2 inp3 inp4 inp5 inp6 inp7 inn0 inn1 inn2 inn3 inn4 inn5 inn6 inn7
+ seq0 seq1 seq2 seq3 seq4 seq5 seq6 seq7 mode vcm outp outn vdd vss skamix_fit
* the bias pin sits near the 0.6 V of the mirror diode it stands for
rbias ibias vss 30k
.ends skamix_model
