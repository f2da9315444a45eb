.subckt nfet_03v3_nvt_w1_l0p5_f1 d g s b
X0 d g s b sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends nfet_03v3_nvt_w1_l0p5_f1

.subckt pfet_01v8_lvt_w1_l0p35_f1 d g s b
X0 d g s b sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends pfet_01v8_lvt_w1_l0p35_f1

.subckt stress_core ngate nsource vss pdrain psource well
Xmn mid ngate nsource vss nfet_03v3_nvt_w1_l0p5_f1
Xmp pdrain mid psource well pfet_01v8_lvt_w1_l0p35_f1
.ends stress_core

.subckt stress_pair ngate nsource vss pdrain psource well
Xcore ngate nsource vss pdrain psource well stress_core
.ends stress_pair
