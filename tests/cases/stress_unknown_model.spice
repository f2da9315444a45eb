.subckt stress_unknown_model d g s b
X0 d g s b sky130_fd_pr__nfet_05v0_nvt w=1 l=0.9
.ends stress_unknown_model
