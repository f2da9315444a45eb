.subckt stress_bounds nd ng ns vss pd pg ps well
X0 nd ng ns vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5
X1 pd pg ps well sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
.ends stress_bounds
