* behavioural bias: a fixed gate voltage through 10 kohm
.subckt cgm_bias_behav nbias vdd vss
Vb nb_int vss 0.32
Rb nb_int nbias 10k
.ends
