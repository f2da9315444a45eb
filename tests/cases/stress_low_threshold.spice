.subckt stress_low_threshold d g s b
X0 d g s b sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
.ends stress_low_threshold
