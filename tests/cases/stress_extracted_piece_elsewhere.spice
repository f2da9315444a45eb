* stress check case in the form of an extraction with wire resistance
.subckt stress_extracted vin vout vss well
X0 mid__label1xt3 vin__label0xt1 vin__label0xt2 vss__label2xt0 sky130_fd_pr__nfet_03v3_nvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.5
X1 vout__label3xt0 mid__a_120_40t1 mid__label1xt3 well__label4xt1 sky130_fd_pr__pfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.35
X2 mid__label1xt2 vss sky130_fd_pr__cap_mim_m3_1 l=10 w=10
Rw0 vin vin__label0xt1 12.5
Rw1 vin__label0xt1 vin__label0xt2 3.05
Rw2 vin mid__label1xt3 250
Rw3 mid__label1xt3 mid__a_120_40t1 1.2k
Rw4 mid mid__label1xt2 0.43
Rw5 vss vss__label2xt0 108.5
Rw6 vout vout__label3xt0 200
Rw7 well__label4xt1 well 20
Cw0 mid__label1xt3 vss 2.1e-15
Cw1 vout__label3xt0 vin__label0xt2 4.7f
.ends stress_extracted
