.subckt stress_unclosed d g s b
X0 d g s b sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5
