.subckt stress_order n1g n1b n2g n2b p1g p1s p2g p2s
Xp2 gnd p2g p2s 0 sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
Xp1 0 p1g p1s 0 sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
Xn2 0 n2g gnd n2b sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5
Xn1 0 n1g 0 n1b sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5
.ends stress_order
