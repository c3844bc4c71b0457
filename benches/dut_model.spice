* the behavioural model in the place of the beamformer

xdut inp0 inp1 inp2 inp3 inp4 inp5 inp6 inp7 inn0 inn1 inn2 inn3 inn4 inn5 inn6 inn7
+ seq0 seq1 seq2 seq3 seq4 seq5 seq6 seq7 mode ibias vcm outp outn vdd 0 skamix_model
