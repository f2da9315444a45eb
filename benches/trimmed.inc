xdut vin clk1 clk2 s3 s4 s5 s3_b s4_b s5_b vout v5 0 xcp5
vteg teg 0 {vdd}
rteg teg vin {teg}
vclk1 clk1 0 sin({vdd} {vdd} 100meg 0 0 0)
vclk2 clk2 0 sin({vdd} {vdd} 100meg 0 0 180)

* one-hot selects referred to v5, starting at the tap that tap gives; the control script
* moves the tap by rewriting these
vtap3 tap3 0 pwl(0 {tap == 3 ? 1 : 0} 1 {tap == 3 ? 1 : 0})
vtap4 tap4 0 pwl(0 {tap == 4 ? 1 : 0} 1 {tap == 4 ? 1 : 0})
vtap5 tap5 0 pwl(0 {tap == 5 ? 1 : 0} 1 {tap == 5 ? 1 : 0})
bs3 s3 0 v=v(v5) * v(tap3)
bs4 s4 0 v=v(v5) * v(tap4)
bs5 s5 0 v=v(v5) * v(tap5)
bs3b s3_b 0 v=v(v5) * (1 - v(tap3))
bs4b s4_b 0 v=v(v5) * (1 - v(tap4))
bs5b s5_b 0 v=v(v5) * (1 - v(tap5))

iload vout 0 {load}
cload vout 0 {cout}

.include initial.inc
