* behavioural filter: the same ideal R and C as the cell
.subckt lpf_behav vc c1top vss
R1 vc c1top {500*rscale}
C1 c1top vss {400e-12*cscale}
C2 vc vss {16e-12*cscale}
.ends
