.subckt stress_undefined d g s b
Xa d g s b nfet_03v3_nvt_w1_l0p5_f1
.ends stress_undefined
