* behavioural preset: off, with no leakage (the loop starts from .ic at mid-window)
.subckt preset_behav en vc c1top vdd vss
Rvc vc vss 1e12
Rc1 c1top vss 1e12
.ends
