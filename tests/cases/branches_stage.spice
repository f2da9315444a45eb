* branch figures case, written by tests/cases/branches_cases.py
.subckt pump vin clk1 clk2 vout vss
Xplatea a1__plate clk1__a sky130_fd_pr__cap_mim_m3_1 w=10 l=10
Xboosta ga1__plate clk2__ga sky130_fd_pr__cap_mim_m3_1 w=5 l=5
Rtrunka a1__plate a1__middle 2.0
Rclocka clk1 clk1__a 1.5
Rboostclocka clk2 clk2__ga 0.5
Rboosta ga1 ga1__plate 1
Cowna a1__plate clk1__a 1.000000e-14
Cothera a1__middle clk2 2.000000e-15
Cboosta ga1__plate vss 3.000000e-14
Rchargea0 a1__middle a1__charge0 4.0
Xchargea0 a1__charge0 ga1 vin vss sky130_fd_pr__nfet_03v3_nvt w=5 l=0.5
Rchargea1 a1__middle a1__charge1 4.0
Xchargea1 a1__charge1 ga1 vin vss sky130_fd_pr__nfet_03v3_nvt w=5 l=0.5
Rtransfera0 a1__middle a1__transfer0 6.0
Xtransfera0 vout ga1 a1__transfer0 vout sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35
Rtransfera1 a1__middle a1__transfer1 6.0
Xtransfera1 vout ga1 a1__transfer1 vout sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35
Xplateb b1__plate clk2__b sky130_fd_pr__cap_mim_m3_1 w=10 l=10
Xboostb gb1__plate clk1__gb sky130_fd_pr__cap_mim_m3_1 w=5 l=5
Rtrunkb b1__plate b1__middle 2.0
Rclockb clk2 clk2__b 1.5
Rboostclockb clk1 clk1__gb 0.5
Rboostb gb1 gb1__plate 1
Cownb b1__plate clk2__b 1.000000e-14
Cotherb b1__middle clk1 2.000000e-15
Cboostb gb1__plate vss 3.000000e-14
Rchargeb0 b1__middle b1__charge0 4.0
Xchargeb0 b1__charge0 gb1 vin vss sky130_fd_pr__nfet_03v3_nvt w=5 l=0.5
Rchargeb1 b1__middle b1__charge1 4.0
Xchargeb1 b1__charge1 gb1 vin vss sky130_fd_pr__nfet_03v3_nvt w=5 l=0.5
Rtransferb0 b1__middle b1__transfer0 6.0
Xtransferb0 vout gb1 b1__transfer0 vout sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35
Rtransferb1 b1__middle b1__transfer1 6.0
Xtransferb1 vout gb1 b1__transfer1 vout sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35
.ends pump
