.subckt stress_net_count d g s b
X0 d g s sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5
.ends stress_net_count
